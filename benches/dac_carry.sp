* Smirel offset DAC bench: the step at the major carry
*
* Rows dac_carry_sigma and dac_carry (carry_step), 20 mismatch samples at tt. Whole top at slope
* code 4, DC operating points: the differential output at DAC codes 15 and 16 against the mean
* step (codes 0 and 31), cal_short low.
.include ../spice/smirel.spice

.param d4v=0 d3v=0 d2v=0 d1v=0 d0v=0

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock held low (comparator in reset), through 50 ohm
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code 4, DAC code from the parameters, cal_short low
Vs2 slope2 0 {vdd}
Vs1 slope1 0 0
Vs0 slope0 0 0
Vd4 dac4 0 {d4v*vdd}
Vd3 dac3 0 {d3v*vdd}
Vd2 dac2 0 {d2v*vdd}
Vd1 dac1 0 {d1v*vdd}
Vd0 dac0 0 {d0v*vdd}
Vcal cal_short 0 0
* transmitter idle: Thevenin 50 ohm a side at 1.2 V
Vtxp txp 0 1.2
Vtxn txn 0 1.2
Rtxp txp inp 50
Rtxn txn inn 50

* eye monitor held in reset (mon_en low), threshold code 0
Vmonen mon_en 0 0
Vthr5 thr5 0 0
Vthr4 thr4 0 0
Vthr3 thr3 0 0
Vthr2 thr2 0 0
Vthr1 thr1 0 0
Vthr0 thr0 0 0
* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn mon_en thr5 thr4
+ thr3 thr2 thr1 thr0 mon pd chg kick smirel

.control
set num_threads=1
* code 0
reset
op
let vx = v(outp) - v(outn)
set vo0 = "$&vx"
* code 15
alterparam d3v = 1
alterparam d2v = 1
alterparam d1v = 1
alterparam d0v = 1
reset
op
let vx = v(outp) - v(outn)
set vo15 = "$&vx"
* code 31
alterparam d4v = 1
reset
op
let vx = v(outp) - v(outn)
set vo31 = "$&vx"
* code 16
alterparam d3v = 0
alterparam d2v = 0
alterparam d1v = 0
alterparam d0v = 0
reset
op
let vx = v(outp) - v(outn)
set vo16 = "$&vx"
setplot const
let mean_step = ($vo31 - $vo0) / 31
let carry = ($vo16 - $vo15) / mean_step
let msmv = 1e3 * mean_step
echo "mean_step_mv_out = $&msmv"
echo "carry_step = $&carry"
.endc
.end

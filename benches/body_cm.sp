* Smirel body bench: common-mode swing of the isolated device's sources and body
*
* No row: figures for the body comparison (make body-compare). Slope code as in the THD bench
* (.param code, 7 unless given); 500 mVppd 200 MHz sine as in the THD bench, then 1 V of
* common-mode AC at the transmitter. Method: Smirel datasheet, "How the figures are measured".
.include ../spice/smirel.spice

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock held low (comparator in reset), through 50 ohm
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code (0/{vdd}), DAC code 16, cal_short low
.param code=7
.csparam code={code}
Vs2 slope2 0 {floor(code/4)*vdd}
Vs1 slope1 0 {(floor(code/2)-2*floor(code/4))*vdd}
Vs0 slope0 0 {(code-2*floor(code/2))*vdd}
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
* transmitter, 50 ohm a side: the THD drive in transient (125 mV a side, antiphase),
* 1 V common mode in AC (both sides in phase)
Vtxp txp 0 dc 1.2 ac 1 sin(1.2 0.125 200e6 0 0 0)
Vtxn txn 0 dc 1.2 ac 1 sin(1.2 0.125 200e6 0 0 180)
Rtxp txp inp 50
Rtxn txn inn 50

* eye monitor held in reset (mon_en low), threshold code 0, mon on a node of its own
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

.save outp outn inp inn xdut.xcore.srcp xdut.xcore.srcn xdut.vbody
.control
set num_threads=1
echo "slope_code = $&code"
* large signal: the last 4 periods of 200 MHz (10-30 ns)
tran 5p 30n 0 5p
let vmid = (v(xdut.xcore.srcp)+v(xdut.xcore.srcn))/2
let vbod = v(xdut.vbody)
let vsbp = v(xdut.xcore.srcp)-v(xdut.vbody)
let vsbn = v(xdut.xcore.srcn)-v(xdut.vbody)
let vds = v(xdut.xcore.srcp)-v(xdut.xcore.srcn)
meas tran mid_hi max vmid from=10n to=30n
meas tran mid_lo min vmid from=10n to=30n
meas tran bod_hi max vbod from=10n to=30n
meas tran bod_lo min vbod from=10n to=30n
meas tran bod_av avg vbod from=10n to=30n
meas tran sbp_hi max vsbp from=10n to=30n
meas tran sbp_lo min vsbp from=10n to=30n
meas tran sbn_hi max vsbn from=10n to=30n
meas tran sbn_lo min vsbn from=10n to=30n
meas tran vds_hi max vds from=10n to=30n
meas tran vds_lo min vds from=10n to=30n
let mid_pp = (mid_hi-mid_lo)*1e3
let bod_pp = (bod_hi-bod_lo)*1e3
let bod_mv = bod_av*1e3
let sb_max = max(sbp_hi, sbn_hi)*1e3
let sb_min = min(sbp_lo, sbn_lo)*1e3
let vds_pp = (vds_hi-vds_lo)*1e3
echo "src_mid_pp_mv = $&mid_pp"
echo "body_pp_mv = $&bod_pp"
echo "body_avg_mv = $&bod_mv"
echo "vsb_max_mv = $&sb_max"
echo "vsb_min_mv = $&sb_min"
echo "vds_pp_mv = $&vds_pp"
* small signal: 1 V common mode at the transmitter, against frequency
ac dec 20 1e6 10e9
let gmid = mag((v(xdut.xcore.srcp)+v(xdut.xcore.srcn))/2)
let gbod = mag(v(xdut.vbody))
let gsb = mag((v(xdut.xcore.srcp)+v(xdut.xcore.srcn))/2-v(xdut.vbody))
meas ac cm_mid_10meg find gmid at=10e6
meas ac cm_mid_100meg find gmid at=100e6
meas ac cm_mid_1g find gmid at=1e9
meas ac cm_body_10meg find gbod at=10e6
meas ac cm_body_100meg find gbod at=100e6
meas ac cm_body_1g find gbod at=1e9
meas ac cm_vsb_10meg find gsb at=10e6
meas ac cm_vsb_100meg find gsb at=100e6
meas ac cm_vsb_1g find gsb at=1e9
.endc
.end

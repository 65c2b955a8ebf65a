* Smirel monitor bench, eye
*
* First deck of the monitor bench (tools/monitor.py): PRBS7 at the comparator input at the
* monitor's fixed slope code, the receiver as after reset, the eye monitor in reset. Writes
* monitor_eye (v(outp)-v(outn), 5 ps grid) for tools/eye.py, and prints the output common mode.
.include ../spice/smirel.spice
.include channel.spice
.include prbs7_tx.spice

.param slope_code=4

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* slope code, DAC at its middle code 16, cal_short low, monitor in reset at threshold 0
Vs2 slope2 0 {vdd*floor(slope_code/4)}
Vs1 slope1 0 {vdd*(floor(slope_code/2)-2*floor(slope_code/4))}
Vs0 slope0 0 {vdd*(slope_code-2*floor(slope_code/2))}
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
Vmon mon_en 0 0
Vt5 thr5 0 0
Vt4 thr4 0 0
Vt3 thr3 0 0
Vt2 thr2 0 0
Vt1 thr1 0 0
Vt0 thr0 0 0
* transmitter: PRBS7 from t0 = 2 ns, Thevenin 50 ohm a side, then the channel
Xtx stxp stxn prbs7_tx t0=2n
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn
+ mon_en thr5 thr4 thr3 thr2 thr1 thr0 mon pd chg kick smirel

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 16 bits to settle, one PRBS7 period, 2.5 ns of delay searched: 76 ns
tran 5p 76n 0 20p
* the stage's output common mode over the judged period, for the aperture deck
meas tran outp_avg avg v(outp) from=10n to=76n
meas tran outn_avg avg v(outn) from=10n to=76n
let out_cm_v = (outp_avg + outn_avg) / 2
echo "out_cm_v = $&out_cm_v"
linearize v(outp) v(outn)
wrdata monitor_eye v(outp)-v(outn)
.endc
.end

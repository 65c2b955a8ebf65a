* Smirel top bench, receive
*
* Second deck of the top bench (tools/top.py), rows function_tt and function: power-up, calibration
* by the controller (d_cosim) in the fixed-code mode with the eye monitor present and mon_en low,
* PRBS7 through the channel, comparator decisions (top_cmp.txt for tools/ber.py). tools/top.py sets
* the .param line: the chosen code, and t0 so that the clock's rising edges fall at that code's best
* scanned delay (here code 4, 524 ps).
.include ../spice/smirel.spice
.include ctrl_cosim.spice
.include channel.spice
.include prbs7_tx.spice

.param tramp=100n
* slope code bits and the pattern's start: set by tools/top.py (the first judged decision's clock
* edge, 825.05 ns, is t0 + 140 UI + the scanned delay; calibration ends near 735 ns)
.param s2v=1 s1v=0 s0v=0 t0rx=754.526n
VDD VDD 0 pwl(0 0 {tramp} {vdd})
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* power-on reset and calibration enable at the end of the supply ramp
Vrst rst_n 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd})
Ven  cal_en 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd})
* fixed-code mode: slope_in static through calibration and reception, adapt_en low
Vs2 slope_in2 0 {s2v*vdd}
Vs1 slope_in1 0 {s1v*vdd}
Vs0 slope_in0 0 {s0v*vdd}
Vad adapt_en 0 0

* power-down low (operating); the controller drives the offset DAC's charge window and boost
Vpd pd 0 0
Xctrl VDD 0 clk rst_n cal_en adapt_en slope_in2 slope_in1 slope_in0 cmp mon pd
+ slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cal_done
+ thr5 thr4 thr3 thr2 thr1 thr0 mon_en adapt_done eye6 eye5 eye4 eye3 eye2 eye1 eye0 chg kick ctrl_cosim
* transmitter: idle at 1.2 V a side until t0, then PRBS7; Thevenin 50 ohm a side; the channel
Xtx stxp stxn prbs7_tx t0={t0rx}
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn
+ mon_en thr5 thr4 thr3 thr2 thr1 thr0 mon pd chg kick smirel

* on-resistance fixture: a second in_short, on, its pins at 1.2 V +- 0.5 mV
Vswa swa 0 1.2005
Vswb swb 0 1.1995
Xsw VDD 0 swa swb VDD in_short

.save v(cmp) v(cal_done) v(VDD) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) i(vswa) v(clk) v(mon_en)
+ v(slope2) v(slope1) v(slope0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 50 ps at most a step, as calib: the same decisions as at 20 ps, in half the time
tran 10p 2.1u 0 50p
meas tran vdd_final find v(VDD) at=0.5u
let half = vdd_final / 2
* calibration time: cal_en at tramp (50 % at tramp + 50 ps) to cal_done at vdd/2
meas tran t_done when v(cal_done)=$&half rise=1
let cal_time_us = (t_done - 100.05e-9) * 1e6
echo "cal_time_us = $&cal_time_us"
meas tran dac4_v find v(dac4) at=800n
meas tran dac3_v find v(dac3) at=800n
meas tran dac2_v find v(dac2) at=800n
meas tran dac1_v find v(dac1) at=800n
meas tran dac0_v find v(dac0) at=800n
let dac_code = 16*(dac4_v gt half) + 8*(dac3_v gt half) + 4*(dac2_v gt half) + 2*(dac1_v gt half) + (dac0_v gt half)
echo "dac_code = $&dac_code"
* the controller's slope output and the monitor's enable: the code asked for, mon_en never high
meas tran s2_v find v(slope2) at=800n
meas tran s1_v find v(slope1) at=800n
meas tran s0_v find v(slope0) at=800n
let slope_code_used = 4*(s2_v gt half) + 2*(s1_v gt half) + (s0_v gt half)
echo "slope_code_used = $&slope_code_used"
meas tran mon_en_max max v(mon_en)
echo "mon_en_max_v = $&mon_en_max"
meas tran i_sw avg i(vswa) from=1.9u to=2u
let r_on_short_ohm = 1e-3 / abs(i_sw)
echo "r_on_short_ohm = $&r_on_short_ohm"
wrdata top_cmp.txt v(cmp)
.endc
.end

* Smirel top bench, receive
*
* Second deck of the top bench (tools/top.py), rows function_tt and function: power-up, calibration
* by the SAR logic (d_cosim), PRBS7 through the channel, comparator decisions (top_cmp.txt for
* tools/ber.py). tools/top.py sets the .param line: the chosen code, and t0 so that the clock's
* rising edges fall at that code's best scanned delay (here code 4, 524 ps).
.include ../spice/smirel.spice
.include sar_cosim.spice
.include channel.spice
.include prbs7_tx.spice

.param tramp=100n
* slope code bits and the pattern's start: set by tools/top.py (the first judged decision's clock
* edge, 775.05 ns, is t0 + 140 UI + the scanned delay)
.param s2v=1 s1v=0 s0v=0 t0rx=704.526n
VDD VDD 0 pwl(0 0 {tramp} {vdd})
* reference current: 50 uA pushed into iref, 1 MOhm in parallel
Iref VDD iref 50u
Rref VDD iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* power-on reset and calibration enable at the end of the supply ramp
Vrst rst_n 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd})
Ven  cal_en 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd})
* slope code, static through calibration and reception
Vs2 slope2 0 {s2v*vdd}
Vs1 slope1 0 {s1v*vdd}
Vs0 slope0 0 {s0v*vdd}

Xsar VDD 0 clk rst_n cal_en cmp dac4 dac3 dac2 dac1 dac0 cal_short cal_done sar_cosim
* transmitter: idle at 1.2 V a side until t0, then PRBS7; Thevenin 50 ohm a side; the channel
Xtx stxp stxn prbs7_tx t0={t0rx}
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn 0 0 0 0 0 0 0 mon smirel

* on-resistance fixture: a second in_short, on, its pins at 1.2 V +- 0.5 mV
Vswa swa 0 1.2005
Vswb swb 0 1.1995
Xsw VDD 0 swa swb VDD in_short

.save v(cmp) v(cal_done) v(VDD) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) i(vswa) v(clk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2.06u 0 20p
meas tran vdd_final find v(VDD) at=0.5u
let half = vdd_final / 2
* calibration time: cal_en at tramp (50 % at tramp + 50 ps) to cal_done at vdd/2
meas tran t_done when v(cal_done)=$&half rise=1
let cal_time_us = (t_done - 100.05e-9) * 1e6
echo "cal_time_us = $&cal_time_us"
meas tran dac4_v find v(dac4) at=700n
meas tran dac3_v find v(dac3) at=700n
meas tran dac2_v find v(dac2) at=700n
meas tran dac1_v find v(dac1) at=700n
meas tran dac0_v find v(dac0) at=700n
let dac_code = 16*(dac4_v gt half) + 8*(dac3_v gt half) + 4*(dac2_v gt half) + 2*(dac1_v gt half) + (dac0_v gt half)
echo "dac_code = $&dac_code"
meas tran i_sw avg i(vswa) from=1.9u to=2u
let r_on_short_ohm = 1e-3 / abs(i_sw)
echo "r_on_short_ohm = $&r_on_short_ohm"
wrdata top_cmp.txt v(cmp)
.endc
.end

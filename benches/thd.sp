* Smirel THD bench: 500 mVppd 200 MHz sine at a slope code (7 unless given)
*
* Row thd (thd_dbc, stretch) at code 7; tools/thd.py reads thd_wave.txt. Conditions and method:
* Smirel datasheet, "How the figures are measured". Sine straight to the pins (no channel),
* DAC code 16, cal_short low, clock low.
.include ../spice/smirel.spice

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code: the row's is 7; other codes for THD against code (signoff sim ... --at code=0,1,...)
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
* 250 mV peak differential: 125 mV a side, in antiphase
Vtxp txp 0 sin(1.2 0.125 200e6 0 0 0)
Vtxn txn 0 sin(1.2 0.125 200e6 0 0 180)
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

.save outp outn inp inn
.control
set num_threads=1
tran 2p 62n 0 2p
echo "slope_code = $&code"
let vd = v(outp)-v(outn)
let swing = vecmax(abs(vd))*1e3
echo "out_peak_diff_mv = $&swing"
linearize vd
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt vd
.endc
.end

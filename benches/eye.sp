* Smirel eye bench: vertical eye at the comparator input, PRBS7 at 2 Gb/s, eight slope codes
*
* Row eye (eye_mv, min 100 mV): the transmitter launches PRBS7 at 400 mVppd (Thevenin, 50 ohm a
* side, 60 ps edges) through the 8 dB lumped channel into the whole receiver; the comparator is
* clocked at 100 MHz and loads the equalizer's outputs; offset DAC at its middle code 16,
* cal_short low (no calibration: at a corner without mismatch the offset is the circuit's
* systematic one). For each slope code the deck writes v(outp)-v(outn) on a uniform 2 ps grid
* (eye_codeN.txt); tools/eye.py finds, for each code, the best sampling delay over the second
* PRBS7 period (bits 127-253) and prints the opening at the best code (eye_mv), best_code and
* each code's opening. The first period lets the channel, stage and CM loop settle.
.include ../spice/smirel.spice
.include channel.spice
.include prbs7_tx.spice

.param s2v=0 s1v=0 s0v=0

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* slope code under test, DAC at its middle code 16, cal_short low
Vs2 slope2 0 {s2v*vdd}
Vs1 slope1 0 {s1v*vdd}
Vs0 slope0 0 {s0v*vdd}
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
* transmitter: PRBS7 from t0 = 2 ns, Thevenin 50 ohm a side, then the channel
Xtx stxp stxn prbs7_tx t0=2n
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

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

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Record to t0 + 254 UI + 2.5 ns (eye.py's largest delay searched): 134 ns.
alterparam s2v=0
alterparam s1v=0
alterparam s0v=0
reset
tran 2p 134n 0 10p
linearize v(outp) v(outn)
wrdata eye_code0.txt v(outp)-v(outn)
destroy all
alterparam s0v=1
reset
tran 2p 134n 0 10p
linearize v(outp) v(outn)
wrdata eye_code1.txt v(outp)-v(outn)
destroy all
alterparam s1v=1
alterparam s0v=0
reset
tran 2p 134n 0 10p
linearize v(outp) v(outn)
wrdata eye_code2.txt v(outp)-v(outn)
destroy all
alterparam s0v=1
reset
tran 2p 134n 0 10p
linearize v(outp) v(outn)
wrdata eye_code3.txt v(outp)-v(outn)
destroy all
alterparam s2v=1
alterparam s1v=0
alterparam s0v=0
reset
tran 2p 134n 0 10p
linearize v(outp) v(outn)
wrdata eye_code4.txt v(outp)-v(outn)
destroy all
alterparam s0v=1
reset
tran 2p 134n 0 10p
linearize v(outp) v(outn)
wrdata eye_code5.txt v(outp)-v(outn)
destroy all
alterparam s1v=1
alterparam s0v=0
reset
tran 2p 134n 0 10p
linearize v(outp) v(outn)
wrdata eye_code6.txt v(outp)-v(outn)
destroy all
alterparam s0v=1
reset
tran 2p 134n 0 10p
linearize v(outp) v(outn)
wrdata eye_code7.txt v(outp)-v(outn)
.endc
.end

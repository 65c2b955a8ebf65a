* Smirel top bench, slope scan
*
* First deck of the top bench (tools/top.py): PRBS7 at the comparator input at each slope code,
* the receiver as after reset. Writes top_scan_codeN (v(outp)-v(outn), 5 ps grid). tools/top.py
* runs it once a code, side by side (the loop's first and last code set); the adapt bench runs the
* whole loop.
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
* slope code under test; DAC at its middle code 16 and cal_short low, as after reset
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

* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn 0 0 0 0 0 0 0 mon pd chg kick smirel

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each code: 16 bits to settle, one PRBS7 period, 2.5 ns of delay searched: 76 ns
let k = 0
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alterparam s2v = $&b2
  alterparam s1v = $&b1
  alterparam s0v = $&b0
  reset
  tran 5p 76n 0 20p
  linearize v(outp) v(outn)
  wrdata top_scan_code$&k v(outp)-v(outn)
  destroy all
  let k = k + 1
end
.endc
.end

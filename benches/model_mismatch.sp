* Smirel model fixture: the stage's offset at each slope code, one mismatch sample
*
* For the model's offset statistics (make model-offset, run with --samples). Stage: DC operating
* points of the whole top, comparator held in reset; the gain A from +-1 mV at the transmitter
* (cal_short low), then the differential output at zero input with cal_short high, the state in
* which the calibration decides (inputs shorted, half-step unit into outn), DAC code 16:
* stage_os_mv_cN = that output over A. The comparator's threshold: benches/model_cmp.sp.
.include ../spice/smirel.spice

.param s2v=0 s1v=0 s0v=0
.param vid=0
.param calv=0

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
Vclk clk_src 0 0
Rclk clk_src clk 50
Vs2 slope2 0 {s2v*vdd}
Vs1 slope1 0 {s1v*vdd}
Vs0 slope0 0 {s0v*vdd}
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 {calv*vdd}
Vtxp txp 0 {1.2+vid/2}
Vtxn txn 0 {1.2-vid/2}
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

.control
set num_threads=1
let k = 0
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alterparam s2v = $&b2
  alterparam s1v = $&b1
  alterparam s0v = $&b0
  alterparam calv = 0
  alterparam vid = 1e-3
  reset
  op
  let vx = v(outp) - v(outn)
  set vop = "$&vx"
  alterparam vid = -1e-3
  reset
  op
  let vx = v(outp) - v(outn)
  set von = "$&vx"
  alterparam vid = 0
  alterparam calv = 1
  reset
  op
  let vx = v(outp) - v(outn)
  set vo = "$&vx"
  setplot const
  let a = ($vop - $von) / 2e-3
  let os = 1e3 * $vo / a
  echo "gain_dc_c$&k = $&a"
  echo "stage_os_mv_c$&k = $&os"
  let k = k + 1
end
.endc
.end

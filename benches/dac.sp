* Smirel offset DAC bench: input-referred range and step over the slope codes, half-step unit
*
* Rows dac_range (range_mv), half_step (halfstep_err) and the step's band (step_ratio, step_min_mv,
* step_max_mv). Whole top, DC operating points at each of the eight slope codes; the method is in the
* datasheet, "How the figures are measured".
.include ../spice/smirel.spice

.param s2v=0 s1v=0 s0v=0
.param d4v=1 d3v=0 d2v=0 d1v=0 d0v=0
.param vid=0
.param calv=0

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock held low (comparator in reset), through 50 ohm
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code and DAC code (0/{vdd} logic levels), cal_short low
Vs2 slope2 0 {s2v*vdd}
Vs1 slope1 0 {s1v*vdd}
Vs0 slope0 0 {s0v*vdd}
Vd4 dac4 0 {d4v*vdd}
Vd3 dac3 0 {d3v*vdd}
Vd2 dac2 0 {d2v*vdd}
Vd1 dac1 0 {d1v*vdd}
Vd0 dac0 0 {d0v*vdd}
Vcal cal_short 0 {calv*vdd}
* transmitter: Thevenin 50 ohm a side, 1.2 V common mode, differential input vid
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
* loop state lives in the const plot (created before any analysis)
let k = 0
let rmin = 1e9
let hmax = 0
let smin = 1e9
let smax = 0
let dvid = 2e-3
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alterparam s2v = $&b2
  alterparam s1v = $&b1
  alterparam s0v = $&b0
  * DAC code 16, input +1 mV and -1 mV: the stage's DC differential gain
  alterparam d4v = 1
  alterparam d3v = 0
  alterparam d2v = 0
  alterparam d1v = 0
  alterparam d0v = 0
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
  * DAC code 16, zero input
  alterparam vid = 0
  reset
  op
  let vx = v(outp) - v(outn)
  set vo16 = "$&vx"
  * DAC code 16, zero input, cal_short high (half-step unit into outn)
  alterparam calv = 1
  reset
  op
  let vx = v(outp) - v(outn)
  set vo16h = "$&vx"
  alterparam calv = 0
  * DAC code 0
  alterparam d4v = 0
  reset
  op
  let vx = v(outp) - v(outn)
  set vo0 = "$&vx"
  * DAC code 31
  alterparam d4v = 1
  alterparam d3v = 1
  alterparam d2v = 1
  alterparam d1v = 1
  alterparam d0v = 1
  reset
  op
  let vx = v(outp) - v(outn)
  set vo31 = "$&vx"
  setplot const
  let a = ($vop - $von) / dvid
  let rhi = 1e3 * abs($vo31 - $vo16) / abs(a)
  let rlo = 1e3 * abs($vo0 - $vo16) / abs(a)
  let stp = 1e3 * abs($vo31 - $vo0) / (31 * abs(a))
  echo "gain_dc_c$&k = $&a"
  echo "range_hi_mv_c$&k = $&rhi"
  echo "range_lo_mv_c$&k = $&rlo"
  echo "step_mv_c$&k = $&stp"
  let hs = ($vo16 - $vo16h) / (($vo31 - $vo0) / 31)
  echo "halfstep_c$&k = $&hs"
  if abs(hs - 0.5) > hmax
    let hmax = abs(hs - 0.5)
  end
  if stp < smin
    let smin = stp
  end
  if stp > smax
    let smax = stp
  end
  if rhi < rmin
    let rmin = rhi
  end
  if rlo < rmin
    let rmin = rlo
  end
  let k = k + 1
end
echo "range_mv = $&rmin"
echo "halfstep_err = $&hmax"
let sratio = smax / smin
echo "step_min_mv = $&smin"
echo "step_max_mv = $&smax"
echo "step_ratio = $&sratio"
.endc
.end

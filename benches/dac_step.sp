* Smirel offset DAC alone: its code step into a fixed load, largest over smallest
*
* Row dac_unit_steps (step_ratio). offset_dac by itself (drawn and extracted), its outputs held at
* the stage's output common mode by 0 V-impedance sources (the fixed load): the differential
* output current i(outp) - i(outn) at each of the 32 codes, by a DC sweep of the code, at each of
* the eight slope codes. The figure is the largest of the 31 code steps over the smallest, worst
* slope code. Bias: vbdac from 10 uA into a diode of Mr's size (W=4 L=2), as bias_gen's MBD.
* Start-up window and boost off, power-down low, cal_short low (half-step unit held on one side).
* Also printed: the mean step at each slope code (uA) and the smallest step (uA).

.param s2v=1 s1v=1 s0v=1

VDD VDD 0 {vdd}
VBIAS vb 0 {vdd}
* vbdac: 10 uA into a W=4 L=2 diode (1 MOhm in parallel)
Ibd vb vbdac 10u
Rbd vb vbdac 1Meg
XMBD vbdac vbdac 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
* outputs held at 1.3 V, the stage's output common mode (Smirel datasheet, operating point)
Vop outp 0 1.3
Von outn 0 1.3
* slope code (0/{vdd} levels); start-up, boost and power-down low; cal_short low
Vs2 slope2 0 {s2v*vdd}
Vs1 slope1 0 {s1v*vdd}
Vs0 slope0 0 {s0v*vdd}
Vchg chg 0 0
Vkick kick 0 0
Vpd pd 0 0
Vcal cal_short 0 0
* DAC code: vcode swept 0..31, each bit a logic level taken from it
Vcode vcode 0 0
Bd4 dac4 0 V = {vdd} * (floor(v(vcode)/16 + 1e-3) - 2*floor(v(vcode)/32 + 1e-3))
Bd3 dac3 0 V = {vdd} * (floor(v(vcode)/8 + 1e-3) - 2*floor(v(vcode)/16 + 1e-3))
Bd2 dac2 0 V = {vdd} * (floor(v(vcode)/4 + 1e-3) - 2*floor(v(vcode)/8 + 1e-3))
Bd1 dac1 0 V = {vdd} * (floor(v(vcode)/2 + 1e-3) - 2*floor(v(vcode)/4 + 1e-3))
Bd0 dac0 0 V = {vdd} * (floor(v(vcode) + 1e-3) - 2*floor(v(vcode)/2 + 1e-3))

Xdut VDD 0 vbdac slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short outp outn chg kick pd offset_dac

.control
set num_threads=1
* loop state lives in the const plot (created before any analysis)
let k = 0
let worst = 0
let rk = 0
let sk = 0
let mk = 0
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alterparam s2v = $&b2
  alterparam s1v = $&b1
  alterparam s0v = $&b0
  reset
  dc vcode 0 31 1
  * differential current drawn from the fixed load, uA, and its 31 code steps; a step of the
  * wrong sign (non-monotonic) makes the ratio 1000
  let idiff = 1e6 * (i(von) - i(vop))
  let st = idiff[1,31] - idiff[0,30]
  let const.sk = mean(st)
  let const.mk = vecmin(st)
  let const.rk = vecmax(st) / vecmin(st)
  setplot const
  if mk <= 0
    let rk = 1000
  end
  echo "step_ua_c$&k = $&sk"
  echo "step_min_ua_c$&k = $&mk"
  echo "step_ratio_c$&k = $&rk"
  if rk > worst
    let worst = rk
  end
  let k = k + 1
end
echo "step_ratio = $&worst"
quit
.endc
.end

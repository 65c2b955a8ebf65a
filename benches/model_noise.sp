* Smirel model fixture: noise densities of the idle receiver at each slope code, from .noise
*
* For the model's noise (model/smirel_model.py): an estimate from .noise, since ngspice's devices
* are silent in transient. At each slope code the output density of v(outp,outn) and the
* input-referred density, 1 MHz to 5 GHz, and their rms to 1 GHz. The 50 ohm source resistors are
* the bench's and noiseless here. DAC code 16, cal_short low, clock low (comparator in reset).
.include ../spice/smirel.spice

.param s2v=0 s1v=0 s0v=0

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
Vcal cal_short 0 0
Vcm txcm 0 1.2
Vdin din 0 dc 0 ac 1
Etxp txp txcm din 0 0.5
Etxn txn txcm din 0 -0.5
Rtxp txp inp 50 noisy=0
Rtxn txn inn 50 noisy=0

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
set wr_singlescale
set wr_vecnames
let k = 0
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alterparam s2v = $&b2
  alterparam s1v = $&b1
  alterparam s0v = $&b0
  reset
  noise v(outp,outn) vdin dec 20 1e6 5e9
  let j = 2*k + 1
  setplot noise$&j
  let out_density = onoise_spectrum
  let in_density = inoise_spectrum
  wrdata model_noise_code$&k out_density in_density
  setplot const
  let k = k + 1
end
echo "model_noise_done = 1"
.endc
.end

* Smirel model fixture: VDD to differential output against frequency, one mismatch sample
*
* For the model's supply rejection (make model-psrr, run with --samples). As the psrr bench: AC of
* 1 V on VDD, slope code 7 tied to VDD, logic inputs that sit high carry the ripple, cal_short low,
* clock low, transmitter idle at 1.2 V through 50 ohm a side. The complex transfer
* v(outp) - v(outn) from 10 MHz to 1 GHz at DAC codes 0, 16 and 31, one file each.
.include ../spice/smirel.spice

.param d4v=0 d3v=0 d2v=0 d1v=0 d0v=0

VDD VDD 0 dc {vdd} ac 1
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
Vclk clk_src 0 0
Rclk clk_src clk 50
Rs2 VDD slope2 1
Rs1 VDD slope1 1
Rs0 VDD slope0 1
Ed4 dac4 0 VDD 0 {d4v}
Ed3 dac3 0 VDD 0 {d3v}
Ed2 dac2 0 VDD 0 {d2v}
Ed1 dac1 0 VDD 0 {d1v}
Ed0 dac0 0 VDD 0 {d0v}
Vcal cal_short 0 0
Vtxp txp 0 1.2
Vtxn txn 0 1.2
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
set wr_singlescale
set wr_vecnames
let j = 0
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
while j < 3
  let c = codes[j]
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alterparam d4v = $&b4
  alterparam d3v = $&b3
  alterparam d2v = $&b2
  alterparam d1v = $&b1
  alterparam d0v = $&b0
  reset
  ac dec 20 10e6 1e9
  let h_re = real(v(outp) - v(outn))
  let h_im = imag(v(outp) - v(outn))
  wrdata model_supply_dac$&c h_re h_im
  setplot const
  let j = j + 1
end
echo "model_supply_done = 1"
.endc
.end

* Smirel PSRR bench: VDD ripple over the differential output it causes, 10 to 500 MHz
*
* Row: psrr (psrr_db, worst of the mismatch samples that signoff runs at tt). AC of 1 V on
* VDD; slope code 7; the offset DAC at codes 0, 16 and 31; cal_short low; clock low
* (comparator in reset). Logic inputs that sit high are tied to VDD, so they carry the ripple
* as a logic supply shared with the receiver would. The transmitter idles at 1.2 V CM through
* 50 ohm a side; the reference current source keeps its 1 MOhm to VDD. With matched halves the
* differential output is zero: it comes from mismatch, so it is printed for each DAC code.
* psrr_db = least over 10-500 MHz and the three codes of -20 log10 |v(outp) - v(outn)|.
.include ../spice/smirel.spice

.param d4v=0 d3v=0 d2v=0 d1v=0 d0v=0

VDD VDD 0 dc {vdd} ac 1
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code 7: tied high (to VDD)
Rs2 VDD slope2 1
Rs1 VDD slope1 1
Rs0 VDD slope0 1
* DAC code: each bit copies VDD, ripple included, times 1 or 0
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
let worst = 1e9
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
  ac dec 40 10e6 500e6
  let rej = -20*log10(mag(v(outp)-v(outn)))
  let r = vecmin(rej)
  let dmax = vecmax(mag(v(outp)-v(outn)))*1e3
  echo "psrr_db_dac$&c = $&r"
  echo "vdiff_max_mv_per_v_dac$&c = $&dmax"
  if r < worst
    let worst = r
  end
  let j = j + 1
end
echo "psrr_db = $&worst"
.endc
.end

* Smirel eye monitor's comparator alone: its threshold at full scale
*
* Row slicer_fs_threshold (fs_min_mv). eye_slicer by itself (drawn and extracted), mon_en high,
* its inputs driven through the stage's output resistance (about R_L, 450 ohm a side) at the
* stage's output common mode, 1.3 V; its threshold inputs held at full scale, thp - thn = +-400 mV
* (eye_dac's ends, about +-0.4 V), 15 mV below that common mode (where eye_dac holds them).
* Clock 100 MHz, 100 ps edges, through 50 ohm. The flip point, the input outp - outn at which mon
* changes, is found by a successive-approximation search of 12 transient runs (25 ns each; mon
* read after the second edge) over the applied threshold +-100 mV. Printed for each sign; the
* figure is the smaller magnitude.

.param vcm=1.3 vtcm=1.285 vth=0.4 vid=0

VDD VDD 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vp vp 0 {vcm + vid/2}
Vn vn 0 {vcm - vid/2}
Rp vp outp 450
Rn vn outn 450
Vthp thp 0 {vtcm + vth/2}
Vthn thn 0 {vtcm - vth/2}
Vmonen mon_en 0 {vdd}

Xdut VDD 0 clk mon_en outp outn thp thn mon eye_slicer

.control
set num_threads=1
* loop state lives in the const plot (created before any analysis)
let s = 0
let flip = vector(2)
let lo = 0
let hi = 0
let mid = 0
let vdd2 = 0
let dec = 0
while s < 2
  let th = 0.4 * (1 - 2*s)
  alterparam vth = $&th
  let lo = th - 0.1
  let hi = th + 0.1
  let j = 0
  while j < 12
    let mid = (lo + hi) / 2
    alterparam vid = $&mid
    reset
    tran 10p 25n
    let const.vdd2 = v(vdd)[0] / 2
    let const.dec = v(mon)[length(v(mon)) - 1]
    setplot const
    * mon = 1: the input lies above the threshold
    if dec > vdd2
      let hi = mid
    else
      let lo = mid
    end
    let j = j + 1
  end
  let flip[s] = 1e3 * (lo + hi) / 2
  let s = s + 1
end
let fp = flip[0]
let fn = flip[1]
let fmin = abs(fp)
if abs(fn) < fmin
  let fmin = abs(fn)
end
echo "fs_pos_mv = $&fp"
echo "fs_neg_mv = $&fn"
echo "fs_min_mv = $&fmin"
quit
.endc
.end

* Smirel monitor bench, aperture
*
* Third deck of the monitor bench (tools/monitor.py): when, after the clock edge's 50 % point, both
* comparators sample their input. The data comparator and the eye monitor (threshold pair at the
* common mode: threshold 0, mon_en high) are driven through the stage's load resistance by a
* differential ramp of 0.5 mV/ps that crosses zero x_k after rising clock edge k, x_k = -120 ps +
* 10 ps k: a comparator decides 1 while its sampling instant lies after the crossing. Writes
* aperture_cmp and aperture_mon (v(cmp), v(mon)); tools/monitor.py sets vcm to the stage's output
* common mode measured by the eye deck.
.param vcm=1.3

VDD VDD 0 {vdd}
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* ramp: +-100 mV, crossing zero x_k after edge k (5.05 ns + 10 ns k), turning back mid-cycle
Bvd vd 0 V = max(-0.1, min(0.1, 0.5e9 * ((time - 5.05e-9 - 10e-9 * floor(time / 10e-9))
+ - (-120e-12 + 10e-12 * floor(time / 10e-9)))))
Bp vp 0 V = {vcm} + 0.5 * v(vd)
Bn vn 0 V = {vcm} - 0.5 * v(vd)
* stage's output resistance, about R_L
Rp vp outp 450
Rn vn outn 450
Vth thp 0 {vcm}
Rth thp thn 1
Vmon mon_en 0 {vdd}

Xcmp VDD 0 clk outp outn cmp strongarm
Xmon VDD 0 clk mon_en outp outn thp thn mon eye_slicer

.save v(cmp) v(mon)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 440n 0 10p
wrdata aperture_cmp v(cmp)
wrdata aperture_mon v(mon)
.endc
.end

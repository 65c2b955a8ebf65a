* Smirel data comparator alone: decision time at 1 mV
*
* Row cmp_decision (decision_ns). strongarm by itself (drawn and extracted), its inputs driven
* through the stage's output resistance (about R_L, 450 ohm a side) at the stage's output common
* mode, 1.3 V; clock 100 MHz, 100 ps edges, through 50 ohm, as in the whole circuit's benches.
* The differential input alternates +1 mV, -1 mV, +1 mV, -1 mV on the four rising edges (changed
* in mid reset), so cmp rises on edges 1 and 3 and falls on edges 2 and 4. The decision time is
* from the clock's 50 % point to cmp's 50 % point (its first crossing after that edge); the
* figure is the longest of edges 2-4 (edge 1 starts from an unknown latch state). The limit,
* 2.5 ns, is half the 4.9 ns evaluation phase, in which the SR latch must take the decision.

.param vcm=1.3 vin=1m

VDD VDD 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* differential input: +vin before edge 1 (5 ns), then the sign changes at 10, 20 and 30 ns
Vd vd 0 pwl(0 {vin} 10n {vin} 10.1n {-vin} 20n {-vin} 20.1n {vin} 30n {vin} 30.1n {-vin})
Bp vp 0 V = {vcm} + 0.5 * v(vd)
Bn vn 0 V = {vcm} - 0.5 * v(vd)
Rp vp outp 450
Rn vn outn 450

Xdut VDD 0 clk outp outn cmp strongarm

.control
set num_threads=1
tran 5p 42n
let vx = v(vdd)[0] / 2
set vh = "$&vx"
meas tran t2 trig v(clk) val=$vh rise=2 targ v(cmp) val=$vh td=15n fall=1
meas tran t3 trig v(clk) val=$vh rise=3 targ v(cmp) val=$vh td=25n rise=1
meas tran t4 trig v(clk) val=$vh rise=4 targ v(cmp) val=$vh td=35n fall=1
let d2 = t2 * 1e9
let d3 = t3 * 1e9
let d4 = t4 * 1e9
let dmax = d2
if d3 > dmax
  let dmax = d3
end
if d4 > dmax
  let dmax = d4
end
echo "decision_fall_ns = $&d2"
echo "decision_rise_ns = $&d3"
echo "decision_fall2_ns = $&d4"
echo "decision_ns = $&dmax"
quit
.endc
.end

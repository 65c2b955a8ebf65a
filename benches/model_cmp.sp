* Smirel model fixture: the comparator's threshold, one mismatch sample
*
* For the model's offset statistics (make model-offset, run with --samples). The strongarm alone,
* clocked at 100 MHz through 50 ohm (100 ps edges), its inputs from 400 ohm (the stage's loads) at
* the stage's output common mode, its output loaded by the logic's input (5 fF estimated). The
* differential input steps once a clock, between decisions: a coarse ramp of 1 mV a clock from
* -40 mV, then a fine one of 0.05 mV a clock from 2 mV below the level of the first 1.
* cmp_th_mv: midway between the fine ramp's last level decided 0 and its first decided 1.
.param vstart=-40e-3 vstep=1e-3

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src clk 50
VDD VDD 0 {vdd}
Vcmc cmc 0 1.31
* level k holds from 10k - 5 ns to 10k + 5 ns: the rising edge at 10k ns decides it
Bp rampp cmc v = (vstart + vstep * floor((time + 5n) / 10n)) / 2
Bn rampn cmc v = -(vstart + vstep * floor((time + 5n) / 10n)) / 2
Rcp rampp inp 400
Rcn rampn inn 400
Xcmp VDD 0 clk inp inn cmp strongarm
Ccmp cmp 0 5f

.control
set num_threads=1
tran 20p 815n
meas tran t_coarse when v(cmp)={vdd/2} rise=1
* the decision read after the edge at 10k ns is level k's (latency < 5 ns)
let kc = floor(t_coarse / 10n)
let vc = -40e-3 + 1e-3 * (kc - 2)
set vcs = "$&vc"
setplot const
alterparam vstart = $vcs
alterparam vstep = 0.05e-3
reset
tran 20p 815n
meas tran t_fine when v(cmp)={vdd/2} rise=1
let kf = floor(t_fine / 10n)
let th = 1e3 * ($vcs + 0.05e-3 * (kf - 0.5))
echo "cmp_th_mv = $&th"
.endc
.end

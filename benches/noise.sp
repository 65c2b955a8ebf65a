* Smirel noise bench: input-referred rms noise to 1 GHz at slope code 7, from .noise
*
* Row input_noise (noise_in_mv, stretch, tt): an estimate from .noise of the idle receiver (devices
* are silent in ngspice's transient). The 50 ohm source resistors are the bench's and noiseless
* here. Conditions: Smirel datasheet, section "How the figures are measured".
.include ../spice/smirel.spice

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
Vclk clk_src 0 0
Rclk clk_src clk 50
Vs2 slope2 0 {vdd}
Vs1 slope1 0 {vdd}
Vs0 slope0 0 {vdd}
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
noise v(outp,outn) vdin dec 50 1e6 1e9 1
setplot noise2
let vin_rms_mv = sqrt(inoise_total^2)*1e3
let vout_rms_mv = sqrt(onoise_total^2)*1e3
echo "out_noise_mv = $&vout_rms_mv"
echo "noise_in_mv = $&vin_rms_mv"
.endc
.end

* Smirel power bench: average supply power with the comparator clocked and data running
*
* Row power (power_mw, max 7 mW at tt). The whole receiver at the selected slope code 4, offset DAC
* at its middle code 16, cal_short low; PRBS7 at 2 Gb/s, 400 mVppd, through the 8 dB channel; clock
* 100 MHz. Power is VDD times the average current drawn from the VDD source over 10 clock cycles
* (40-140 ns) of a transient. The reference current (50 uA from the bench, pushed into iref from VDD)
* is part of the VDD current, and so is the eye monitor's threshold DAC (the monitor held in reset,
* as in fixed-code mode). Not included: the calibration logic (its d_cosim model draws no supply
* current; it is idle once calibrated) and the clock source's own charge into the comparator's clock
* gates (a few uW).
.include ../spice/smirel.spice
.include channel.spice
.include prbs7_tx.spice

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* selected slope code 4, DAC code 16, cal_short low
Vs2 slope2 0 {vdd}
Vs1 slope1 0 0
Vs0 slope0 0 0
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
* transmitter: PRBS7 from 2 ns, Thevenin 50 ohm a side, then the channel
Xtx stxp stxn prbs7_tx t0=2n
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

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

.save i(VDD) v(VDD)

.control
set num_threads=1
tran 10p 140n 0 20p
meas tran i_avg avg i(VDD) from=40n to=140n
meas tran v_avg avg v(VDD) from=40n to=140n
let power_mw = -i_avg * v_avg * 1e3
let i_vdd_ma = -i_avg * 1e3
echo "power_mw = $&power_mw"
echo "i_vdd_ma = $&i_vdd_ma"
.endc
.end

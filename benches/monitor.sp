* Smirel monitor bench, probes
*
* Second deck of the monitor bench (tools/monitor.py), run twice: once for the eye's upper edge and
* once for its lower edge. The whole receiver at the monitor's slope code with PRBS7, both
* comparators clocked, mon_en high. The monitor's threshold is code ua (unsigned form of the
* signed code) for the first probe's decisions and ub for the second's; tools/monitor.py sets the
* .param line, with t0rx so that the clock's rising edges fall at the eye's best delay. Writes
* monitor_cmp and monitor_mon (v(cmp), v(mon)) for the count of decisions.
.include ../spice/smirel.spice
.include channel.spice
.include prbs7_tx.spice

* set by tools/monitor.py: slope code, the two probes' threshold codes and the pattern's start.
* First probe: decisions at rising clock edges 105.05-395.05 ns; the threshold turns to ub 2 ns
* after the edge at 405.05 ns; second probe: edges 435.05-725.05 ns (30 decisions each).
.param slope_code=4 ua=0 ub=0 t0rx=84.5n
.param a5={vdd*(floor(ua/32)-2*floor(ua/64))} a4={vdd*(floor(ua/16)-2*floor(ua/32))}
.param a3={vdd*(floor(ua/8)-2*floor(ua/16))} a2={vdd*(floor(ua/4)-2*floor(ua/8))}
.param a1={vdd*(floor(ua/2)-2*floor(ua/4))} a0={vdd*(ua-2*floor(ua/2))}
.param b5={vdd*(floor(ub/32)-2*floor(ub/64))} b4={vdd*(floor(ub/16)-2*floor(ub/32))}
.param b3={vdd*(floor(ub/8)-2*floor(ub/16))} b2={vdd*(floor(ub/4)-2*floor(ub/8))}
.param b1={vdd*(floor(ub/2)-2*floor(ub/4))} b0={vdd*(ub-2*floor(ub/2))}

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* slope code, DAC at its middle code 16, cal_short low, monitor enabled
Vs2 slope2 0 {vdd*floor(slope_code/4)}
Vs1 slope1 0 {vdd*(floor(slope_code/2)-2*floor(slope_code/4))}
Vs0 slope0 0 {vdd*(slope_code-2*floor(slope_code/2))}
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
Vmon mon_en 0 {vdd}
* threshold code: ua, then ub from 2 ns after the switching edge (100 ps edges, as the logic's)
Vt5 thr5 0 pwl(0 {a5} 407.05n {a5} 407.15n {b5})
Vt4 thr4 0 pwl(0 {a4} 407.05n {a4} 407.15n {b4})
Vt3 thr3 0 pwl(0 {a3} 407.05n {a3} 407.15n {b3})
Vt2 thr2 0 pwl(0 {a2} 407.05n {a2} 407.15n {b2})
Vt1 thr1 0 pwl(0 {a1} 407.05n {a1} 407.15n {b1})
Vt0 thr0 0 pwl(0 {a0} 407.05n {a0} 407.15n {b0})
* transmitter: idle at 1.2 V a side until t0rx, then PRBS7; Thevenin 50 ohm a side; the channel
Xtx stxp stxn prbs7_tx t0={t0rx}
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn
+ mon_en thr5 thr4 thr3 thr2 thr1 thr0 mon pd chg kick smirel

.save v(cmp) v(mon)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 735n 0 50p
wrdata monitor_cmp v(cmp)
wrdata monitor_mon v(mon)
.endc
.end

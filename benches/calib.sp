* Smirel calibration bench: decision offset before and after the SAR's trim, calibration time
*
* Rows offset_after_cal, cal_time and offset_before_cal (20 mismatch samples at tt), and the project
* row offset_after_fast_ramp (10 samples at ss_cold with the supply ramp tramp = 10 ns). The whole
* circuit, the controller in d_cosim in the fixed-code mode, at the selected slope code, with the
* eye monitor present and mon_en low. Each offset is found by a
* binary search of the input difference vd at which the comparator's decisions turn, run by the
* bench between decisions; its magnitude is printed, and the signed value beside it.
.include ../spice/smirel.spice
.include ctrl_cosim.spice
.include channel.spice

* supply ramp from 0 to vdd; rst_n and cal_en rise at its end
.param tramp=100n
* first decision of each search: after trim (11 steps of 4 mV / 2^k: +-8 mV, last 4 uV) and before
* trim (10 steps of 32 mV / 2^k: +-64 mV, last 62.5 uV); rising clock edges at 5.05 ns + n 10 ns
* (calibration ends 0.465 us after cal_en, a count of clock cycles: done at 565 ns, 100 ns before
* the first; a later end voids the after-trim figure, below)
.param ta=665.05n tb=865.05n
VDD VDD 0 pwl(0 0 {tramp} {vdd})
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* power-on reset and calibration enable at the end of the supply ramp; cal_en falls at 775 ns and
* a reset pulse at 780 ns returns the logic to its untrimmed state (a high cal_en at the reset's
* release would start a new search)
Vrst rst_n 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd} 780n {vdd} 780.1n 0 790n 0 790.1n {vdd})
Ven  cal_en 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd} 775n {vdd} 775.1n 0)
* selected slope code 4 (the widest eye at tt); `--at slope_code=N` runs another
.param slope_code=4
Vs2 slope_in2 0 {vdd*floor(slope_code/4)}
Vs1 slope_in1 0 {vdd*(floor(slope_code/2)-2*floor(slope_code/4))}
Vs0 slope_in0 0 {vdd*(slope_code-2*floor(slope_code/2))}
Vad adapt_en 0 0

* power-down low (operating); the controller drives the offset DAC's charge window and boost
Vpd pd 0 0
Xctrl VDD 0 clk rst_n cal_en adapt_en slope_in2 slope_in1 slope_in0 cmp mon pd
+ slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cal_done
+ thr5 thr4 thr3 thr2 thr1 thr0 mon_en adapt_done eye6 eye5 eye4 eye3 eye2 eye1 eye0 chg kick ctrl_cosim
* search windows: 2 to 4 ns after each rising clock edge (cmp holds the decision), area 2 ns
Vwin win 0 pulse(0 1 7.05n 100p 100p 1.9n 10n)
* integrators (1 pF, 1 TOhm to hold a DC point): after trim (vda) and before trim (vdb); in each
* window one step, down after a 1 (outp above outn), up after a 0
Cda vda 0 1p
Rda vda 0 1T
Cdb vdb 0 1p
Rdb vdb 0 1T
Bda 0 vda I = 1p * v(win) * ((time > {ta}) && (time < {ta+110n}) ? 1 : 0)
+ * (v(cmp) > {vdd/2} ? -1 : 1) * 2e6 * exp(-0.69314718 * floor((time - {ta}) / 10n))
Bdb 0 vdb I = 1p * v(win) * ((time > {tb}) && (time < {tb+100n}) ? 1 : 0)
+ * (v(cmp) > {vdd/2} ? -1 : 1) * 16e6 * exp(-0.69314718 * floor((time - {tb}) / 10n))
* the after-trim difference fades out over 775-795 ns, before the untrimmed search
Vga ga 0 pwl(0 1 775n 1 795n 0)
* transmitter: 1.2 V +- vd/2 a side, Thevenin 50 ohm; the channel
Btxp stxp 0 V = 1.2 + 0.5 * (v(vda) * v(ga) + v(vdb))
Btxn stxn 0 V = 1.2 - 0.5 * (v(vda) * v(ga) + v(vdb))
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn
+ mon_en thr5 thr4 thr3 thr2 thr1 thr0 mon pd chg kick smirel

.save v(cmp) v(cal_done) v(cal_en) v(VDD) v(vda) v(vdb) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(slope2) v(slope1) v(slope0)
+ v(mon_en)

.control
set num_threads=1
tran 20p 965n 0 50p
meas tran vdd_final find v(VDD) at=0.5u
let half = vdd_final / 2
* calibration time: cal_en at vdd/2 (tramp + 50 ps) to cal_done at vdd/2
meas tran t_en when v(cal_en)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let cal_time_us = (t_done - t_en) * 1e6
echo "cal_time_us = $&cal_time_us"
* first decision: bit 4's result lands on dac3 (d_cosim's 300 ps, half the bridge's 100 ps edge)
* three decisions after the first one
meas tran t_bit4 when v(dac3)=$&half rise=1
let first_decision_us = (t_bit4 - 350e-12 - 30e-9 - t_en) * 1e6
echo "first_decision_us = $&first_decision_us"
meas tran mon_en_max max v(mon_en)
echo "mon_en_max_v = $&mon_en_max"
* trimmed code
meas tran dac4_v find v(dac4) at=0.7u
meas tran dac3_v find v(dac3) at=0.7u
meas tran dac2_v find v(dac2) at=0.7u
meas tran dac1_v find v(dac1) at=0.7u
meas tran dac0_v find v(dac0) at=0.7u
meas tran s2_v find v(slope2) at=0.7u
meas tran s1_v find v(slope1) at=0.7u
meas tran s0_v find v(slope0) at=0.7u
let slope_code_used = 4*(s2_v gt half) + 2*(s1_v gt half) + (s0_v gt half)
echo "slope_code_used = $&slope_code_used"
let dac_code = 16*(dac4_v gt half) + 8*(dac3_v gt half) + 4*(dac2_v gt half) + 2*(dac1_v gt half) + (dac0_v gt half)
echo "dac_code = $&dac_code"
* after trim: vd at the end of its search (last step 4 mV / 2^10)
meas tran vin_after find v(vda) at=772n
let offset_after_signed_mv = vin_after * 1e3
* a calibration that ended less than 20 ns before the after-trim search voids it: 1000 mV added
let cal_late = t_done gt 645e-9
let offset_after_mv = abs(vin_after) * 1e3 + 1000 * cal_late
echo "offset_after_signed_mv = $&offset_after_signed_mv"
echo "offset_after_mv = $&offset_after_mv"
* before trim: vd at the end of its search (last step 32 mV / 2^9)
meas tran vin_before find v(vdb) at=960n
let offset_before_signed_mv = vin_before * 1e3
let offset_before_mv = abs(vin_before) * 1e3
echo "offset_before_signed_mv = $&offset_before_signed_mv"
echo "offset_before_mv = $&offset_before_mv"
.endc
.end

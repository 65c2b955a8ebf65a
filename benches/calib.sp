* Smirel calibration bench: decision offset before and after the SAR's trim, calibration time
*
* Rows offset_after_cal, cal_time and offset_before_cal (20 mismatch samples at tt). The whole
* circuit, the SAR logic in d_cosim, at the selected slope code. Each offset is found by a
* binary search of the input difference vd at which the comparator's decisions turn, run by the
* bench between decisions; its magnitude is printed, and the signed value beside it.
.include ../spice/smirel.spice
.include sar_cosim.spice
.include channel.spice

.param tramp=100n
* first decision of each search: after trim (11 steps of 4 mV / 2^k: +-8 mV, last 4 uV) and before
* trim (10 steps of 32 mV / 2^k: +-64 mV, last 62.5 uV); rising clock edges at 5.05 ns + n 10 ns
.param ta=705.05n tb=905.05n
VDD VDD 0 pwl(0 0 {tramp} {vdd})
* reference current: 50 uA pushed into iref, 1 MOhm in parallel
Iref VDD iref 50u
Rref VDD iref 1Meg
* clock 100 MHz, 100 ps edges, through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
* power-on reset and calibration enable at the end of the supply ramp; cal_en falls at 815 ns and
* a reset pulse at 820 ns returns the logic to its untrimmed state (a high cal_en at the reset's
* release would start a new search)
Vrst rst_n 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd} 820n {vdd} 820.1n 0 830n 0 830.1n {vdd})
Ven  cal_en 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd} 815n {vdd} 815.1n 0)
* selected slope code 4 (the widest eye at tt); `--at slope_code=N` runs another
.param slope_code=4
Vs2 slope2 0 {vdd*floor(slope_code/4)}
Vs1 slope1 0 {vdd*(floor(slope_code/2)-2*floor(slope_code/4))}
Vs0 slope0 0 {vdd*(slope_code-2*floor(slope_code/2))}

Xsar VDD 0 clk rst_n cal_en cmp dac4 dac3 dac2 dac1 dac0 cal_short cal_done sar_cosim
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
* the after-trim difference fades out over 815-835 ns, before the untrimmed search
Vga ga 0 pwl(0 1 815n 1 835n 0)
* transmitter: 1.2 V +- vd/2 a side, Thevenin 50 ohm; the channel
Btxp stxp 0 V = 1.2 + 0.5 * (v(vda) * v(ga) + v(vdb))
Btxn stxn 0 V = 1.2 - 0.5 * (v(vda) * v(ga) + v(vdb))
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn inp inn channel

Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn 0 0 0 0 0 0 0 mon smirel

.save v(cmp) v(cal_done) v(VDD) v(vda) v(vdb) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(slope2) v(slope1) v(slope0)

.control
set num_threads=1
tran 20p 1.005u 0 50p
meas tran vdd_final find v(VDD) at=0.5u
let half = vdd_final / 2
* calibration time: cal_en at 100.05 ns to cal_done at vdd/2
meas tran t_done when v(cal_done)=$&half rise=1
let cal_time_us = (t_done - 100.05e-9) * 1e6
echo "cal_time_us = $&cal_time_us"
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
meas tran vin_after find v(vda) at=812n
let offset_after_signed_mv = vin_after * 1e3
let offset_after_mv = abs(vin_after) * 1e3
echo "offset_after_signed_mv = $&offset_after_signed_mv"
echo "offset_after_mv = $&offset_after_mv"
* before trim: vd at the end of its search (last step 32 mV / 2^9)
meas tran vin_before find v(vdb) at=1.0u
let offset_before_signed_mv = vin_before * 1e3
let offset_before_mv = abs(vin_before) * 1e3
echo "offset_before_signed_mv = $&offset_before_signed_mv"
echo "offset_before_mv = $&offset_before_mv"
.endc
.end

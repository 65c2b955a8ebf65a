* Smirel CMFB bench: phase margin of the common-mode loop, broken at the OTA output
*
* Row cmfb_phase_margin (pm_deg): Tian's return ratio through two probes at vcmfb, from two AC
* runs; the operating point is the closed loop's. The top is spice/smirel.spice's, cell for cell
* with its wire loads, opened at cmfb_ota's output; cmfb_ota's VDD pin has a supply source of its
* own (Vota), whose current is the OTA's tail current. The bench reads node voltages and source
* currents only, so that it holds for a drawn block. Method and conditions: Smirel datasheet, section
* "How the figures are measured".
.include ../spice/smirel.spice

VDD VDD 0 {vdd}
* cmfb_ota's supply alone: its current is the tail's (the mirror load returns it all; the local
* inverter draws none)
Vota vdd_ota 0 {vdd}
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
* eye monitor held in reset (mon_en low), threshold code 0
Vmonen mon_en 0 0
Vthr5 thr5 0 0
Vthr4 thr4 0 0
Vthr3 thr3 0 0
Vthr2 thr2 0 0
Vthr1 thr1 0 0
Vthr0 thr0 0 0
Vtxp txp 0 1.2
Vtxn txn 0 1.2
Rtxp txp inp 50
Rtxn txn inn 50

* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0

* the top, opened at the OTA output
Xcore  VDD 0 inp inn outp outn vtail vcmfb vslope vcm_s vsrc vbody eq_core
Xshort VDD 0 inp inn cal_short in_short
Xcmfb  vdd_ota 0 vcm_s vcm_ref vbn vcmfb_ota pd cmfb_ota
Xbias  VDD 0 iref vtail vbn vcm_ref ibstr vbdac ibth pd bias_gen
Xslope VDD 0 vsrc ibstr slope2 slope1 slope0 vslope slope_dac
Xdac   VDD 0 vbdac slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short outp outn chg kick pd offset_dac
Xcmp   VDD 0 clk outp outn cmp strongarm
Xmon   VDD 0 clk mon_en outp outn thp thn mon eye_slicer
Xthr   VDD 0 ibth thr5 thr4 thr3 thr2 thr1 thr0 thp thn eye_dac
Cwoutp outp 0 8f
Cwoutn outn 0 8f
Cwinp inp 0 10f
Cwinn inn 0 10f
Cwvtail vtail 0 10f
Cwvcmfb vcmfb 0 10f
Cwvslope vslope 0 10f
Cwvsrc vsrc 0 10f
Cwvcms vcm_s 0 10f
Cwvbdac vbdac 0 10f
Cwmonp outp 0 4f
Cwmonn outn 0 4f
Cwthp thp 0 5f
Cwthn thn 0 5f
Cwibth ibth 0 10f
Cwmonen mon_en 0 10f
Cwmon mon 0 10f
Cwthr5 thr5 0 10f
Cwthr4 thr4 0 10f
Cwthr3 thr3 0 10f
Cwthr2 thr2 0 10f
Cwthr1 thr1 0 10f
Cwthr0 thr0 0 10f
Cwpd pd 0 10f
Cwchg chg 0 10f
Cwkick kick 0 10f

* Tian's probes
Vi vcmfb vcmfb_ota dc 0 ac 1
Ii 0 vcmfb dc 0 ac 0

.control
set num_threads=1
op
let vcm_out = (v(outp)+v(outn))/2
let v_cms = v(vcm_s)
let v_ref = v(vcm_ref)
let v_cmfb = v(vcmfb)
let v_tail = v(xcmfb.tail)
let v_d1 = v(xcmfb.d1)
let hr_tail = v_tail
let hr_out = v_cmfb - v_tail
let i_ota = -i(vota)*1e6
echo "out_cm_v = $&vcm_out"
echo "ota_vcm_s_v = $&v_cms"
echo "ota_vcm_ref_v = $&v_ref"
echo "ota_out_v = $&v_cmfb"
echo "ota_tail_node_v = $&v_tail"
echo "ota_mirror_node_v = $&v_d1"
echo "ota_out_minus_tail_v = $&hr_out"
echo "ota_tail_ua = $&i_ota"
ac dec 40 1e3 1e11
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1e3 1e11
let v1 = ac1.v(vcmfb)
let i1 = ac1.i(vi)
let v2 = ac2.v(vcmfb)
let i2 = ac2.i(vi)
let tloop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac t_dc find tmag at=1e4
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=f_unity
let pm = 180 + ph_unity
let tdb = 20*log10(t_dc)
let fu_mhz = f_unity/1e6
echo "loop_gain_dc_db = $&tdb"
echo "f_unity_mhz = $&fu_mhz"
echo "pm_deg = $&pm"
.endc
.end

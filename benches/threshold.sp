* Smirel threshold bench: the eye monitor's threshold against its code, referred to outp - outn
*
* Rows threshold_range (range_mv), threshold_step (step_mv), threshold_monotonic (nonmonotonic),
* monitor_power (monitor_power_mw) and monitor_load (monitor_load_ff). The top is spice/smirel.spice's,
* cell for cell with its wire loads; the monitor's two cells have a supply source of their own and
* ibth passes a 0 V source, so that the monitor's power is read from source currents.
* Method, one transient after a few operating points:
* - 0-1.03 us, clock idle: the code steps through -32..31, 16 ns a code; thp - thn at the end of each.
* - from 1.03 us, clock running and mon_en high: at codes 31, 0 and -32 the slicer's flip
*   point, and at code 0 the data comparator's, each found as outp - outn by a successive-approximation
*   servo on the stage's input (nine decisions, the last step 1/256 of the first).
* - the threshold at every code is thp - thn plus the slicer's referral error (flip point less
*   thp - thn), interpolated in the code between the three measured codes.
* The monitor's load on outp and outn comes from a small AC run at 100 MHz, in reset and resolved.
* Conditions: Smirel datasheet, section "How the figures are measured".

VDD VDD 0 {vdd}
VDDM vddm 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock 100 MHz from 1.035 us, 100 ps edges, through 50 ohm; Vclkh holds it high for the
* resolved-state load
Vclk clk_src clk_hold pulse(0 {vdd} 1035n 100p 100p 4.9n 10n)
Vclkh clk_hold 0 0
Rclk clk_src clk 50
* slope code 0: the largest DC gain, so the +-0.45 V output span needs the least input swing
Vs2 slope2 0 0
Vs1 slope1 0 0
Vs0 slope0 0 0
* offset DAC at its middle code 16, cal_short low
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
* monitor enabled; Vmonen is lowered only for the reset-state load. The slicer's enable latch holds
* while the clock is high: the nodeset picks its enabled state for the resolved-state load.
Vmonen mon_en 0 {vdd}
.nodeset v(xmon.en_l)={vdd}

* threshold code: a staircase over all codes (0-1.026 us, two's complement of n - 32 at 2 ns + n 16 ns)
* in series with the servo's segment codes (100 ns each from 1.036 us: 31 0 -32, then 0 for the
* data comparator)
Vst5 thr5 thrt5 pulse(0 {vdd} 2n 1n 1n 511n 10u 1)
Vst4 thr4 thrt4 pulse(0 {vdd} 258n 1n 1n 255n 512n 2)
Vst3 thr3 thrt3 pulse(0 {vdd} 130n 1n 1n 127n 256n 4)
Vst2 thr2 thrt2 pulse(0 {vdd} 66n 1n 1n 63n 128n 8)
Vst1 thr1 thrt1 pulse(0 {vdd} 34n 1n 1n 31n 64n 16)
Vst0 thr0 thrt0 pulse(0 {vdd} 18n 1n 1n 15n 32n 32)
Vtt5 thrt5 0 pwl(0 0 1236n 0 1236.1n {vdd} 1336n {vdd} 1336.1n 0)
Vtt4 thrt4 0 pwl(0 0 1036n 0 1036.1n {vdd} 1136n {vdd} 1136.1n 0)
Vtt3 thrt3 0 pwl(0 0 1036n 0 1036.1n {vdd} 1136n {vdd} 1136.1n 0)
Vtt2 thrt2 0 pwl(0 0 1036n 0 1036.1n {vdd} 1136n {vdd} 1136.1n 0)
Vtt1 thrt1 0 pwl(0 0 1036n 0 1036.1n {vdd} 1136n {vdd} 1136.1n 0)
Vtt0 thrt0 0 pwl(0 0 1036n 0 1036.1n {vdd} 1136n {vdd} 1136.1n 0)

* transmitter: Thevenin 50 ohm a side, 1.2 V common mode; the differential input is the segment's
* prediction, plus the servo's correction, plus a DC input for the operating points
Btxp txp 0 V = 1.2 + (v(pred) + v(xint) + v(vid_dc))/2
Btxn txn 0 V = 1.2 - (v(pred) + v(xint) + v(vid_dc))/2
Vvid vid_dc 0 0
Rtxp txp inp 50
Rtxn txn inn 50

* servo (bench only). Prediction: the input that puts thp - thn of the segment's code on outp - outn,
* from the stage's DC transfer fitted as out0 + a x + b x^3 (one Newton step from (y - out0)/a),
* sampled 0.5-6.5 ns into the segment. Correction: after decision j = 1..9 of a segment (edge j at
* 1035 ns + 100 ns k + 10 ns j) it moves by s0/2^(j-1) against the decision, inside a window
* 3.2-8 ns after the edge; it is held at zero from the segment's start until after edge 1.
* Decisions come from mon, or from cmp in the last segment. Vginv, Vout0 and Vstep are set by the
* control block (a, b, output at zero input, first step).
Vlin lin 0 2.5
Vcub cub 0 0
Vout0 out0 0 0
Vstep step0 0 10m
Bsh pred_in 0 V = (v(thp) - v(thn) - v(out0))/v(lin) - v(cub)*((v(thp) - v(thn) - v(out0))/v(lin))*((v(thp) - v(thn) - v(out0))/v(lin))*((v(thp) - v(thn) - v(out0))/v(lin))/(v(lin) + 3*v(cub)*((v(thp) - v(thn) - v(out0))/v(lin))*((v(thp) - v(thn) - v(out0))/v(lin)))
Ssh pred_in pred samp 0 swbench
Csh pred 0 1p
Vsamp samp 0 pulse(0 1 1036.5n 100p 100p 5.8n 100n)
Vwin win 0 pulse(0 1 1038.2n 200p 200p 4.4n 10n)
Vres res 0 pulse(0 1 1036n 100p 100p 10.8n 100n)
Vsel sel 0 pwl(0 0 1336n 0 1336.1n 1)
Cint xint 0 1p
Sres xint 0 res 0 swbench
.model swbench sw vt=0.5 vh=0.1 ron=10 roff=1e12
Bint 0 xint I = v(win)*1p/4.6n*(v(sel) > 0.5 ? (v(cmp) > {vdd}/2 ? -1 : 1) : (v(mon) > {vdd}/2 ? -1 : 1))
+ *(((floor((time - 1035n)/10n + 1e-3) - 10*floor(floor((time - 1035n)/10n + 1e-3)/10)) >= 1) ? v(step0)*pow(0.5, (floor((time - 1035n)/10n + 1e-3) - 10*floor(floor((time - 1035n)/10n + 1e-3)/10)) - 1) : 0)

* the top, cell for cell (spice/smirel.spice), the monitor on vddm, its inputs through 0 V sources
* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0
Xcore  VDD 0 inp inn outp outn vtail vcmfb vslope vcm_s vsrc vbody eq_core
Xshort VDD 0 inp inn cal_short in_short
Xcmfb  VDD 0 vcm_s vcm_ref vbn vcmfb pd cmfb_ota
Xbias  VDD 0 iref vtail vbn vcm_ref ibstr vbdac ibth pd bias_gen
Xslope VDD 0 vsrc ibstr slope2 slope1 slope0 vslope slope_dac
Xdac   VDD 0 vbdac slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short outp outn chg kick pd offset_dac
Xcmp   VDD 0 clk outp outn cmp strongarm
Xmon   vddm 0 clk mon_en monp monn thp thn mon eye_slicer
Xthr   vddm 0 ibth_dac thr5 thr4 thr3 thr2 thr1 thr0 thp thn eye_dac
Vcinp outp monp 0
Vcinn outn monn 0
Vibth ibth ibth_dac 0
Iacp 0 outp dc 0 ac 0
Iacn 0 outn dc 0 ac 0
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
Cwmonp monp 0 4f
Cwmonn monn 0 4f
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

.control
set num_threads=1
* loop state and results live in the const plot (created before any analysis)
let tcodes = vector(4)
let tcodes[0] = 31
let tcodes[1] = 0
let tcodes[2] = -32
let tcodes[3] = 0
let thr = vector(4)
let xend = vector(4)
let dac = vector(64)
let vo_p = 0
let vo_n = 0
let cin_rst_p = 0
let cin_rst_n = 0
let cin_res_p = 0
let cin_res_n = 0
let i_vddm = 0
let i_ibth = 0
let k = 0

* common modes, and the stage's DC transfer (outp - outn against the input), code 0, clock idle
op
let vx = v(vdd)
set vddv = "$&vx"
let cm_out = (v(outp) + v(outn))/2
let cm_thr = (v(thp) + v(thn))/2
echo "out_cm_v = $&cm_out"
echo "thr_cm_v = $&cm_thr"
alter vvid dc = 10m
op
let const.vo_p = v(outp) - v(outn)
alter vvid dc = -10m
op
let const.vo_n = v(outp) - v(outn)
setplot const
let gain = (vo_p - vo_n)/20m
let vo_0 = (vo_p + vo_n)/2
let xbig = 0.48/gain
alter vvid dc = $&xbig
op
let const.vo_p = v(outp) - v(outn)
let xbig_n = -xbig
alter vvid dc = $&xbig_n
op
let const.vo_n = v(outp) - v(outn)
setplot const
let cubic = ((vo_p - vo_n)/2 - gain*xbig)/(xbig*xbig*xbig)
echo "stage_gain = $&gain"
echo "stage_cubic = $&cubic"

* monitor's load on outp and outn at 100 MHz, through the 0 V sources (its route included): in
* reset (mon_en low), then resolved (clock high, 50 mV at the input)
alter vmonen dc = 0
alter vvid dc = 0
alter iacp acmag = 1
op
ac lin 1 100e6 100e6
let const.cin_rst_p = imag(i(vcinp)/v(outp))/(2*pi*100e6)*1e15
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 100e6 100e6
let const.cin_rst_n = imag(i(vcinn)/v(outn))/(2*pi*100e6)*1e15
alter vmonen dc = $vddv
alter vclkh dc = $vddv
alter vvid dc = 50m
op
ac lin 1 100e6 100e6
let const.cin_res_n = imag(i(vcinn)/v(outn))/(2*pi*100e6)*1e15
alter iacn acmag = 0
alter iacp acmag = 1
ac lin 1 100e6 100e6
let const.cin_res_p = imag(i(vcinp)/v(outp))/(2*pi*100e6)*1e15
alter iacp acmag = 0
alter vclkh dc = 0
alter vvid dc = 0
setplot const
echo "cin_reset_p_ff = $&cin_rst_p"
echo "cin_reset_n_ff = $&cin_rst_n"
echo "cin_resolved_p_ff = $&cin_res_p"
echo "cin_resolved_n_ff = $&cin_res_n"
let cin = max(max(cin_rst_p, cin_rst_n), max(cin_res_p, cin_res_n))
echo "monitor_load_ff = $&cin"

* the transient: staircase, then the servo (first step 48 mV at the output: reach +-96 mV)
let s0v = 48m/gain
alter vlin dc = $&gain
alter vcub dc = $&cubic
alter vout0 dc = $&vo_0
alter vstep dc = $&s0v
save v(outp) v(outn) v(thp) v(thn) v(xint) v(mon) v(cmp) i(VDDM) i(Vibth)
tran 2n 1437n
meas tran i_vddm_t avg i(VDDM) from=1040n to=1436n
meas tran i_ibth_t avg i(Vibth) from=1040n to=1436n
let const.i_vddm = i_vddm_t
let const.i_ibth = i_ibth_t
let vthr = v(thp) - v(thn)
let vdiff = v(outp) - v(outn)
let const.k = 0
while const.k < 64
  let ts = 17.5n + 16n*const.k
  meas tran d find vthr at=$&ts
  let const.dac[const.k] = d
  let const.k = const.k + 1
end
let const.k = 0
while const.k < 4
  let ts = 1134.5n + 100n*const.k
  meas tran y find vdiff at=$&ts
  meas tran xe find v(xint) at=$&ts
  let const.thr[const.k] = y
  let const.xend[const.k] = xe
  let const.k = const.k + 1
end
setplot const
let power = -(i_vddm - i_ibth)*$vddv*1e3
echo "monitor_power_mw = $&power"

* servo's margin: every correction stayed inside the reach of the search (twice the first step)
let margin = 1 - vecmax(abs(xend))/(2*s0v)
echo "servo_margin = $&margin"
if margin lt 0.05
  echo "Error: a flip point lies outside the servo's reach; no threshold figure is printed"
else
  * referral error at the measured codes, interpolated in the code; the whole transfer to a file
  let mc = vector(3)
  let err = vector(3)
  let k = 0
  while k < 3
    let mc[k] = tcodes[2 - k]
    let err[k] = thr[2 - k] - dac[mc[k] + 32]
    let k = k + 1
  end
  let transfer = vector(64)
  let k = 0
  while k < 64
    let c = k - 32
    let i = 0
    while c gt mc[i + 1]
      let i = i + 1
    end
    let w = (c - mc[i])/(mc[i + 1] - mc[i])
    let transfer[k] = dac[k] + err[i] + w*(err[i + 1] - err[i])
    let k = k + 1
  end
  echo "code threshold_mv" > threshold_transfer.txt
  let k = 0
  while k < 64
    let c = k - 32
    let y = transfer[k]*1000
    echo "$&c $&y" >> threshold_transfer.txt
    let k = k + 1
  end

  * range (the smaller end, measured), largest step and steps of the wrong sign over all codes
  let steps = transfer[1,63] - transfer[0,62]
  let ends = vector(2)
  let ends[0] = -thr[2]
  let ends[1] = thr[0]
  let range_mv = vecmin(ends)*1000
  let step_mv = vecmax(steps)*1000
  let nonmonotonic = mean(steps le 0)*length(steps)
  let dac_step_mv = vecmax(dac[1,63] - dac[0,62])*1000
  let dac_step_min_mv = vecmin(dac[1,63] - dac[0,62])*1000
  let gain_m32 = thr[2]/dac[0]
  let gain_p31 = thr[0]/dac[63]
  let mon_offset_mv = thr[1]*1000
  let cmp_threshold_mv = thr[3]*1000
  echo "range_mv = $&range_mv"
  echo "step_mv = $&step_mv"
  echo "nonmonotonic = $&nonmonotonic"
  echo "dac_step_max_mv = $&dac_step_mv"
  echo "dac_step_min_mv = $&dac_step_min_mv"
  echo "referral_gain_m32 = $&gain_m32"
  echo "referral_gain_p31 = $&gain_p31"
  echo "monitor_offset_mv = $&mon_offset_mv"
  echo "cmp_threshold_mv = $&cmp_threshold_mv"
end
.endc
.end

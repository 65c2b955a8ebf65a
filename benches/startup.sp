* Smirel start-up bench: bias settling after a 0-to-VDD supply ramp
*
* Row bias_startup (settle_us): from the end of the ramp, the last time that any watched signal
* leaves its band around its value at 3 us. Row startup_margin (decision_margin): the SAR's first
* decision after cal_en over that time. eq_core is watched through node voltages and the
* supply's current only (it may be the extracted stage); the schematic blocks cmfb_ota,
* slope_dac and bias_gen by their devices' currents. Signals and bands: Smirel datasheet, section
* "How the figures are measured". Transient only: an operating point would hide a false state.
.include ../spice/smirel.spice

.param tr0=10n trise=200n
VDD VDD 0 pwl(0 0 {tr0} 0 {tr0+trise} {vdd})
Vhi vhi 0 pwl(0 0 {tr0} 0 {tr0+trise} {vdd})
Iref VDD iref 50u
Rref VDD iref 1Meg
Vclk clk_src 0 0
Rclk clk_src clk 50
Rs2 vhi slope2 1
Rs1 vhi slope1 1
Rs0 vhi slope0 1
Rd4 vhi dac4 1
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
Vtxp txp 0 1.2
Vtxn txn 0 1.2
Rtxp txp inp 50
Rtxn txn inn 50

* eye monitor held in reset (mon_en low), threshold code 0, mon on a node of its own
Vmonen mon_en 0 0
Vthr5 thr5 0 0
Vthr4 thr4 0 0
Vthr3 thr3 0 0
Vthr2 thr2 0 0
Vthr1 thr1 0 0
Vthr0 thr0 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn mon_en thr5 thr4
+ thr3 thr2 thr1 thr0 mon smirel

.save outp outn VDD i(VDD) xdut.vtail xdut.vcmfb xdut.vsrc
* devices of blocks that stay schematic (never drawn): their currents may be read
.save @m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xslope.xmrep.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmbd.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
let tramp_end = 210e-9
let tlast = 0
tran 1n 3u 0 2n
let n = length(time)
* eq_core and the supply: each load's drop (its current), the supply's current, the sources'
* common mode (tails' V_DS) and the output CM, each within 2 %
let drop_p = v(VDD) - v(outp)
let drop_n = v(VDD) - v(outn)
let i_supply = -i(VDD)
let v_src = v(xdut.vsrc)
let outcm = (v(outp)+v(outn))/2
* schematic blocks: OTA tail, string replica, DAC reference diode, each within 2 %
let i_ota = @m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[id]
let i_string = @m.xdut.xslope.xmrep.msky130_fd_pr__nfet_01v8[id]
let i_dacref = @m.xdut.xbias.xmbd.msky130_fd_pr__nfet_01v8[id]
foreach sig drop_p drop_n i_supply v_src outcm i_ota i_string i_dacref
  let x = $sig
  let xf = x[n-1]
  let outside = abs(x - xf) gt 0.02*abs(xf)
  let tl = vecmax(time*outside)
  if tl > tlast
    let tlast = tl
  end
  echo "* $sig final $&xf last outside 2 % at $&tl s"
end
* the tails' gates (mirrored: vtail, trimmed: vcmfb) within 0.43 mV: gm/I of a MOS is at most
* q/kT (45.9 /V at -20 C), so 0.43 mV moves a tail's current by at most 2 % at every corner
let v_tail = v(xdut.vtail)
let v_cmfb = v(xdut.vcmfb)
foreach sig v_tail v_cmfb
  let x = $sig
  let xf = x[n-1]
  let outside = abs(x - xf) gt 0.43e-3
  let tl = vecmax(time*outside)
  if tl > tlast
    let tlast = tl
  end
  echo "* $sig final $&xf last outside 0.43 mV at $&tl s"
end
let settle = (tlast - tramp_end)*1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
* the SAR's first decision against this start-up: 42 cycles of wait and two of synchroniser from
* cal_en, which rises at the ramp's end (rtl/sar_cal.sv); calib measures 0.445 us
* (first_decision_us), and 0.44 errs on the short side
let t_first_decision = 0.44
let settle_floor = settle
if settle_floor < 0.001
  let settle_floor = 0.001
end
let decision_margin = t_first_decision / settle_floor
echo "decision_margin = $&decision_margin"
.endc
.end

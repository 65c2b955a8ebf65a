* Smirel start-up bench: bias settling after a 0-to-VDD supply ramp, and after a long power-down
*
* Rows bias_startup and startup_fast (settle_us), startup_margin (decision_margin) and wake (wake_us).
* settle_us: from the end of the ramp, at slope code 7, the last time that any watched signal leaves
* its band around its value at 3 us. wake_us: the same from pd's fall, the receiver starting from
* the operating point with pd high (the node voltages of a long power-down) and the supply steady.
* decision_margin: the SAR's first decision after cal_en, raised with the reset's release at the
* ramp's end, over settle_us. settle_code4_us and settle_code0_us: settle_us at slope codes 4 and 0.
* Every watched signal is a node voltage or a source's current, so the bench holds for drawn blocks.
* Signals and bands: Smirel datasheet, section "How the figures are measured". Transient only: an
* operating point would hide a false state.
*
* The controller's window and wait come from its RTL constants (build/rtl/ctrl_timing.spice, which
* `make rtl` writes from rtl/*.sv): kick and chg are high while the reset is low or pd is high, and
* fall kick_cycles and charge_cycles clock periods after the release (the clock of 100 MHz is not
* simulated here: the comparator stays in reset); the first decision comes first_decision_cycles
* periods after cal_en.
.include ../spice/smirel.spice
.include ../build/rtl/ctrl_timing.spice

.param tr0=10n trise=200n tclk=10n
* runs 1-3: the supply ramp (ramp=1), released at its end; run 4: the supply steady and pd high from
* the operating point (ramp=0) until tpd; its fall reaches the window's count pd_sync_stages later
.param ramp=1 tpd=250n
.param trel={ramp > 0.5 ? tr0+trise : tpd+pd_sync_stages*tclk}
.param code=7
VDD VDD 0 pwl(0 {(1-ramp)*vdd} {tr0} {(1-ramp)*vdd} {tr0+trise} {vdd})
Vhi vhi 0 pwl(0 {(1-ramp)*vdd} {tr0} {(1-ramp)*vdd} {tr0+trise} {vdd})
* pd: low through the ramp; in the power-down run high until tpd
Vpd pd 0 pwl(0 {(1-ramp)*vdd} {tpd} {(1-ramp)*vdd} {tpd+100p} 0)
* the controller's window: high from the start, falling after its counts from the release
Vkick kick 0 pwl(0 {(1-ramp)*vdd} {tr0} {(1-ramp)*vdd} {tr0+trise} {vdd} {trel+kick_cycles*tclk} {vdd}
+ {trel+kick_cycles*tclk+100p} 0)
Vchg chg 0 pwl(0 {(1-ramp)*vdd} {tr0} {(1-ramp)*vdd} {tr0+trise} {vdd} {trel+charge_cycles*tclk} {vdd}
+ {trel+charge_cycles*tclk+100p} 0)
* reference current: 50 uA pushed into iref while pd is low (its owner switches it off with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code: each bit through 1 ohm to the supply (1) or to ground (0)
Rs2 vhi slope2 {code > 3.5 ? 1 : 1e12}
Rs2l slope2 0 {code > 3.5 ? 1e12 : 1}
Rs1 vhi slope1 {floor(code/2)-2*floor(code/4) > 0.5 ? 1 : 1e12}
Rs1l slope1 0 {floor(code/2)-2*floor(code/4) > 0.5 ? 1e12 : 1}
Rs0 vhi slope0 {code-2*floor(code/2) > 0.5 ? 1 : 1e12}
Rs0l slope0 0 {code-2*floor(code/2) > 0.5 ? 1e12 : 1}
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
+ thr3 thr2 thr1 thr0 mon pd chg kick smirel

* the RTL's count of cycles to the first decision, and the times the settling counts from (the
* ramp's end, pd's fall), as nodes for the control section
Vfd nfd 0 {first_decision_cycles}
Vtend ntend 0 {tr0+trise}
Vtpd ntpd 0 {tpd}

.save nfd ntend ntpd outp outn VDD i(VDD) xdut.vtail xdut.vcmfb xdut.vsrc xdut.vbn xdut.vbdac xdut.vslope

.control
set num_threads=1
* runs 0-2: the supply ramp at slope codes 7, 4, 0; run 3: pd's fall at code 7
foreach k 0 1 2 3
  if $k eq 3
    alterparam ramp = 0
    alterparam code = 7
  else
    alterparam ramp = 1
  end
  if $k eq 0
    alterparam code = 7
  end
  if $k eq 1
    alterparam code = 4
  end
  if $k eq 2
    alterparam code = 0
  end
  reset
  tran 1n 3u 0 2n
  let n = length(time)
  let trel_now = v(ntend)[0]
  if $k eq 3
    let trel_now = v(ntpd)[0]
  end
  let tlast = 0
  * eq_core and the supply: each load's drop (its current), the supply's current, the sources'
  * common mode (tails' V_DS) and the output CM, each within 2 %
  let drop_p = v(VDD) - v(outp)
  let drop_n = v(VDD) - v(outn)
  let i_supply = -i(VDD)
  let v_src = v(xdut.vsrc)
  let outcm = (v(outp)+v(outn))/2
  foreach sig drop_p drop_n i_supply v_src outcm
    let x = $sig
    let xf = x[n-1]
    let outside = abs(x - xf) gt 0.02*abs(xf)
    let tl = vecmax(time*outside)
    if tl > tlast
      let tlast = tl
    end
    echo "* run $k: $sig final $&xf last outside 2 % at $&tl s"
  end
  * mirror and trim gates (vtail, vbn, vbdac, vcmfb) and the degeneration gate (vslope) within
  * 0.43 mV: gm/I of a MOS is at most q/kT (45.9 /V at -20 C), so 0.43 mV moves a current by at
  * most 2 % at every corner
  let v_tail = v(xdut.vtail)
  let v_bn = v(xdut.vbn)
  let v_bdac = v(xdut.vbdac)
  let v_slope = v(xdut.vslope)
  let v_cmfb = v(xdut.vcmfb)
  foreach sig v_tail v_bn v_bdac v_slope v_cmfb
    let x = $sig
    let xf = x[n-1]
    let outside = abs(x - xf) gt 0.43e-3
    let tl = vecmax(time*outside)
    if tl > tlast
      let tlast = tl
    end
    echo "* run $k: $sig final $&xf last outside 0.43 mV at $&tl s"
  end
  let s = (tlast - trel_now)*1e6
  if s < 0
    let s = 0
  end
  set s_$k = "$&s"
end
* from the ramp's end (runs 0-2) or from pd's fall (run 3)
echo "settle_us = $s_0"
echo "settle_code4_us = $s_1"
echo "settle_code0_us = $s_2"
echo "wake_us = $s_3"
* the SAR's first decision against the start-up at code 7: cal_en rises with the reset's release
* at the ramp's end; first_decision_cycles (RTL constants) counts the window, the synchroniser and
* the wait
let t_first_decision = v(nfd)[0] * 10e-3
echo "first_decision_us = $&t_first_decision"
let settle_floor = $s_0
if settle_floor < 0.001
  let settle_floor = 0.001
end
let decision_margin = t_first_decision / settle_floor
echo "decision_margin = $&decision_margin"
.endc
.end

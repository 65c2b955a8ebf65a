* Smirel peaking bench: gain at 1 GHz over gain at 20 MHz, eight slope codes
*
* Rows peaking_top (peak_top_db) and peaking_span (span_db). Every figure comes from node
* voltages of the top level and of eq_core's source nodes, never from device reads, so that it
* holds on the extracted stage. Conditions: Smirel datasheet, section "How the figures are measured".
.include ../spice/smirel.spice

.param s2v=1 s1v=1 s0v=1

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock held low (comparator in reset), through 50 ohm
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code (0/{vdd}), DAC code 16, cal_short low
Vs2 slope2 0 {s2v*vdd}
Vs1 slope1 0 {s1v*vdd}
Vs0 slope0 0 {s0v*vdd}
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
* transmitter: Thevenin 50 ohm a side, 1.2 V common mode, 1 V differential AC
Vtxp txp 0 dc 1.2 ac 0.5
Vtxn txn 0 dc 1.2 ac 0.5 180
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
* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn mon_en thr5 thr4
+ thr3 thr2 thr1 thr0 mon pd chg kick smirel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* loop state lives in the const plot (created before any analysis)
let k = 0
let pmax = -1e9
let pmin = 1e9
let ptop = -1e9
* operating point at code 7 (node voltages only)
op
let out_cm = (v(outp)+v(outn))/2
let vds_tail_p = v(xdut.xcore.srcp)
let vds_tail_n = v(xdut.xcore.srcn)
let vsl = v(xdut.vslope)
let vsr = v(xdut.vsrc)
let load_drop = v(VDD) - out_cm
let i_vdd_ma = -i(VDD)*1e3
echo "out_cm_v = $&out_cm"
echo "load_drop_v = $&load_drop"
echo "i_vdd_ma = $&i_vdd_ma"
echo "vds_tail_p_v = $&vds_tail_p"
echo "vds_tail_n_v = $&vds_tail_n"
echo "vslope_code7_v = $&vsl"
echo "vsrc_v = $&vsr"

while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alterparam s2v = $&b2
  alterparam s1v = $&b1
  alterparam s0v = $&b0
  reset
  ac dec 50 1e6 20e9
  let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
  let gmag = mag(gain)
  wrdata peaking_code$&k gmag
* differential input over the pair's differential gate-source voltage (srcp, srcn: eq_core's sources)
  let kmag = mag((v(inp)-v(inn))/(v(inp)-v(inn)-v(xdut.xcore.srcp)+v(xdut.xcore.srcn)))
  meas ac g_lo find gmag at=20e6
  meas ac g_hi find gmag at=1e9
  meas ac k_lo find kmag at=20e6
  let pk = 20*log10(g_hi/g_lo)
  let gvgs = g_lo*k_lo
  echo "peak_db_c$&k = $&pk"
  echo "gain_dc_c$&k = $&g_lo"
  echo "vin_vgs_c$&k = $&k_lo"
  echo "gain_vgs_c$&k = $&gvgs"
  if pk > pmax
    let pmax = pk
  end
  if pk < pmin
    let pmin = pk
  end
  if k = 7
    let ptop = pk
  end
  let k = k + 1
end
let span = pmax - pmin
echo "peak_top_db = $&ptop"
echo "span_db = $&span"
.endc
.end

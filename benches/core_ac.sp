* eq_core alone: peaking at the slope-code-7 gate voltage
*
* Row core_peaking_top (peak_top_db): differential gain at 1 GHz over gain at 20 MHz of the drawn
* stage by itself. At code 7 slope_dac passes vsrc itself to vslope, so vslope is tied to vsrc.
* Bias: reference currents (1 MOhm in parallel) into diode-connected kit devices. The outputs are
* loaded by the comparator's input transistors as in reset (drain and source at VDD).
* Also printed: the operating point (output CM, sources' CM, bias voltages, stage supply current).

* stage supply, and a separate one for the bench's bias fixtures
VDD VDD 0 {vdd}
VBIAS vb 0 {vdd}
* vtail: 50 uA into a diode of 1/13 the mirrored tail (as bias_gen's reference)
Itail vb vtail 50u
Rtail vb vtail 1Meg
XMBT vtail vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0
* vcmfb: 25 uA into a diode of 1/12 the CMFB-trimmed tail (~0.3 mA a side, its share in the loop)
Icmfb vb vcmfb 25u
Rcmfb vb vcmfb 1Meg
XMBC vcmfb vcmfb 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
* transmitter: Thevenin 50 ohm a side, 1.2 V common mode, 1 V differential AC
Vtxp txp 0 dc 1.2 ac 0.5
Vtxn txn 0 dc 1.2 ac 0.5 180
Rtxp txp inp 50
Rtxn txn inn 50
* comparator input load: strongarm's input transistors (W=3.6 L=0.3 nf=2), drain and source at VDD in reset
XCLP VDD outp VDD 0 sky130_fd_pr__nfet_01v8 L=0.3 W=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36 nrd=0.08 nrs=0.08 sa=0 sb=0 sd=0
XCLN VDD outn VDD 0 sky130_fd_pr__nfet_01v8 L=0.3 W=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36 nrd=0.08 nrs=0.08 sa=0 sb=0 sd=0

* the stage: vslope tied to vsrc (code 7); vcm_s and vbody left to the stage
Xdut VDD 0 inp inn outp outn vtail vcmfb vsrc vcm_s vsrc vbody eq_core

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn)) / 2
let i_stage = -i(VDD) * 1e3
let vsr = v(vsrc)
let vt = v(vtail)
let vc = v(vcmfb)
let vbo = v(vbody)
echo "out_cm_v = $&out_cm"
echo "vsrc_v = $&vsr"
echo "vtail_v = $&vt"
echo "vcmfb_v = $&vc"
echo "vbody_v = $&vbo"
echo "i_stage_ma = $&i_stage"
ac dec 50 1e6 20e9
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac g_lo find gain at=20e6
meas ac g_hi find gain at=1e9
let pk = 20 * log10(g_hi / g_lo)
echo "peak_top_db = $&pk"
.endc
.end

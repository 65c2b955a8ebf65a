* Smirel top level

.subckt smirel VDD VSS inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn
+ mon_en thr5 thr4 thr3 thr2 thr1 thr0 mon pd chg kick

* Leaf cells
Xcore  VDD VSS inp inn outp outn vtail vcmfb vslope vcm_s vsrc vbody eq_core
Xshort VDD VSS inp inn cal_short in_short
Xcmfb  VDD VSS vcm_s vcm_ref vbn vcmfb pd cmfb_ota
Xbias  VDD VSS iref vtail vbn vcm_ref ibstr vbdac ibth pd bias_gen
Xslope VDD VSS vsrc ibstr slope2 slope1 slope0 vslope slope_dac
Xdac   VDD VSS vbdac slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short outp outn chg kick pd offset_dac
Xcmp   VDD VSS clk outp outn cmp strongarm
Xmon   VDD VSS clk mon_en outp outn thp thn mon eye_slicer
Xthr   VDD VSS ibth thr5 thr4 thr3 thr2 thr1 thr0 thp thn eye_dac

* Estimated wire loads (metal 1-3 at ~0.1 fF/um to substrate and neighbours).
* Equalizer outputs: the route between the drawn blocks only (each block's own wiring is in its
* extraction). Floorplan: the two comparators stacked beside eq_core's output edge (eq_core is
* 91 um tall, the comparators 41 and 43 um), the offset DAC (113 x 79 um) below the three, its
* outp/outn pins on its top edge: eq_core's output spines to the comparator's inputs ~20 um, and
* down to the DAC's pins ~60 um; ~80 um of metal3 each side.
Cwoutp outp VSS 8f
Cwoutn outn VSS 8f
* Receiver pins to the input pair and the short switch: ~100 um each side.
Cwinp inp VSS 10f
Cwinn inn VSS 10f
* Bias and control nets between bias_gen, cmfb_ota, slope_dac and eq_core: ~100 um each.
Cwvtail vtail VSS 10f
Cwvcmfb vcmfb VSS 10f
Cwvslope vslope VSS 10f
Cwvsrc vsrc VSS 10f
Cwvcms vcm_s VSS 10f
Cwvbdac vbdac VSS 10f
* Eye monitor: on from the comparator's inputs to the slicer's, stacked on it: ~40 um more each side.
Cwmonp outp VSS 4f
Cwmonn outn VSS 4f
* Threshold pair, eye_dac to the slicer: ~50 um each.
Cwthp thp VSS 5f
Cwthn thn VSS 5f
* ibth from bias_gen to eye_dac: ~100 um.
Cwibth ibth VSS 10f
* Logic nets from the pins to the monitor: ~100 um each.
Cwmonen mon_en VSS 10f
Cwmon mon VSS 10f
Cwthr5 thr5 VSS 10f
Cwthr4 thr4 VSS 10f
Cwthr3 thr3 VSS 10f
Cwthr2 thr2 VSS 10f
Cwthr1 thr1 VSS 10f
Cwthr0 thr0 VSS 10f
* Power-down from its pin to bias_gen and cmfb_ota, charge window and boost to offset_dac: ~100 um each.
Cwpd pd VSS 10f
Cwchg chg VSS 10f
Cwkick kick VSS 10f
.ends smirel

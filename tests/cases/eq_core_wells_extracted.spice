* A short extracted eq_core for the well-junction reading (tools/check_wells.py): the p-well
* junction C(vbody, VDD) in two pieces (6 fF + 4000 aF = 10 fF), C(VDD, VSS) 30 fF in one.
.subckt eq_core VDD VSS inp inn outp outn vtail vcmfb vslope vcm_s vsrc vbody
X15 srcp vslope srcn vbody sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
Cw0 VDD VSS 3.0e-14
Cw7 VDD vbody 6f
Cw8 vbody VDD 4000e-18
Cw19 VSS vbody 5.5e-15
.ends eq_core

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {eq_core: resistor-loaded NMOS pair, per-side tails, RC degeneration through an isolated triode NMOS} -400 -300 0 0 0.4 0.4 {}
T {Ports: VDD VSS inp inn outp outn vtail vcmfb vslope vcm_s vsrc vbody.} -400 -260 0 0 0.25 0.25 {}
T {H(f)/H(0) = (1 + jf/f_z) / ((1 + jf/(K f_z)) (1 + jf/f_p2)), K = 1 + gm R_deg/2, f_z = 1/(2 pi R_deg C_s).} -400 -238 0 0 0.25 0.25 {}
T {R_deg = R_fix || R_on(MDEG); MDEG sits at V_DS = 0 (per-side tails keep DC current out of it).} -400 -216 0 0 0.25 0.25 {}
T {MDEG is in a deep n-well tied to VDD; its p-well (vbody) returns to VSS through RBODY (10 kOhm), so the body} -400 -194 0 0 0.25 0.25 {}
T {follows the device's source-drain common mode above a few hundred MHz. DPW/DNW are the well junctions (areas as drawn).} -400 -172 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=vtail}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=vcmfb}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=vslope}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=vcm_s}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=vsrc}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=vbody}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M1: W=48 L=0.15 nf=8: gm ~ 10 mS at 0.9 mA (gm R_L ~ 4.7 at tt); L min for fT and small drain capacitance} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M2: matched to M1} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RL1 W=5.73 L=6.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {RL1: W=5.73 L=6.81: R_L ~ 450 ohm, drop ~ 0.45 V at 1 mA; wide for matching} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RL2 W=5.73 L=6.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {RL2: matched to RL1} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MTM1 L=0.45 W=156 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MTM1: W=156 L=0.45: mirrored tail, 13 units of bias_gen's cascoded 50 uA reference (0.69 mA), V_DS,sat 0.10 V against V_DS 0.29 V at ss_cold; L=0.45, not 0.3: the tails are the largest input noise} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MTM2 L=0.45 W=156 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l19 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l20 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 420 230 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MTM2: matched to MTM1} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MTC1 L=0.45 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l23 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l24 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {MTC1: W=48 L=0.45: CMFB-trimmed tail, ~0.3 mA at every corner; absorbs the DAC's common-mode current and the corners; V_DS,sat 0.12 V at ss_cold} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MTC2 L=0.45 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l27 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l28 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {MTC2: matched to MTC1} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDEG L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=vslope}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l34 sig_type=std_logic lab=vbody}
T {MDEG: W=32 L=0.15: isolated triode degeneration in a deep n-well: R_deg ~ 165 ohm with R_fix at code 0 (K ~ 1.9), off at code 7} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RBODY W=0.35 L=9.29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l35 sig_type=std_logic lab=vbody}
C {devices/lab_pin.sym} 400 430 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {RBODY: W=0.35 L=9.29: 10 kOhm body resistor, the p-well floats above ~ 100 MHz} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RFIX W=2.85 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l38 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 800 430 0 1 {name=l39 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {RFIX: W=2.85 L=5.0: R_fix ~ 700 ohm, bounds R_deg at code 7 (K ~ 5 at tt, 3.9 at ff_hot)} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CS1 model=cap_mim_m3_1 W=16.2 L=29.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l41 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l42 sig_type=std_logic lab=srcn}
T {CS1: W=16.2 L=29.9: half of C_s ~ 2 pF (484 um2, as 22 x 22), f_z ~ 115 MHz at code 7 (R_deg = R_fix); 16.2 wide so the halves sit side by side over the mirrored tail halves} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CS2 model=cap_mim_m3_1 W=16.2 L=29.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l43 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l44 sig_type=std_logic lab=srcp}
T {CS2: other half, mirrored (bottom plates balanced)} 1640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 600 0 0 {name=DPW model=model__parasitic__diode_pw2dn area=75.6 perim=34.9 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 1 {name=l45 sig_type=std_logic lab=vbody}
C {devices/lab_pin.sym} 0 570 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {DPW: isolated p-well (9.29 x 8.14 um inside the n-well ring, as drawn) to deep n-well at VDD; LVS leaves it out (extracted as a capacitance)} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 600 0 0 {name=DNW model=model__parasitic__diode_ps2dn area=123.2 perim=44.5 spiceprefix=X}
C {devices/lab_pin.sym} 400 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 570 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {DNW: deep n-well (11.69 x 10.54 um, as drawn) to substrate; LVS leaves it out (extracted as a capacitance)} 440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RS1 W=0.69 L=24.91 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 630 0 1 {name=l50 sig_type=std_logic lab=vcm_s}
C {devices/lab_pin.sym} 780 600 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {RS1: W=0.69 L=24.91: CM sensing 12 kOhm, ~27 x R_L} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RS2 W=0.69 L=24.91 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l52 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l53 sig_type=std_logic lab=vcm_s}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {RS2: matched to RS1} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RV1 W=0.35 L=19.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l55 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l56 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {RV1: W=0.35 L=19.57: 20 kOhm, sources' CM for slope_dac, >> R_fix} 1640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RV2 W=0.35 L=19.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l58 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l59 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {RV2: matched to RV1} 2040 580 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {eye_dac: signed 6-bit threshold for eye_slicer, thp - thn = code x step (thr5..thr0 two's complement, code -32..+31).} -400 -320 0 0 0.3 0.3 {}
T {64 unit currents I_u (nfet W=1 L=4; a bit's units are one instance with mult = 2^k) from the ibth diode: bits 0-4 (1..16 units) steer into thn's load when set,} -400 -290 0 0 0.3 0.3 {}
T {bit 5 (32 units, weight -32) into thp's load when set, and one fixed unit into thp's load: I(thn) - I(thp) = 2 code I_u.} -400 -260 0 0 0.3 0.3 {}
T {Loads: RP and RN (R_d each) from vtop, RC (R_c) from VDD to vtop, all res_high_po as the stage's loads and its CM replica:} -400 -230 0 0 0.3 0.3 {}
T {thp - thn = 2 I_u R_d x code, and the CM VDD - (R_c + R_d/2) x 64 I_u does not move with the code. With 64 I_u ~ the} -400 -200 0 0 0.3 0.3 {}
T {bias_gen replica current (54 uA) and R_c + R_d/2 ~ its RR1, the CM tracks the stage's output CM over the corners,} -400 -170 0 0 0.3 0.3 {}
T {so the slicer's threshold pair sits at the signal pair's CM and the threshold refers 1:1 to outp - outn.} -400 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=ibth}
C {devices/ipin.sym} -400 220 0 0 {name=p4 lab=thr5}
C {devices/ipin.sym} -400 260 0 0 {name=p5 lab=thr4}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=thr3}
C {devices/ipin.sym} -400 340 0 0 {name=p7 lab=thr2}
C {devices/ipin.sym} -400 380 0 0 {name=p8 lab=thr1}
C {devices/ipin.sym} -400 420 0 0 {name=p9 lab=thr0}
C {devices/opin.sym} -400 460 0 0 {name=p10 lab=thp}
C {devices/opin.sym} -400 500 0 0 {name=p11 lab=thn}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RC W=1.41 L=22.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RC: W=1.41 L=22.6: R_c, with R_d/2 the CM drop of RR1 in bias_gen (same width) at 64 I_u} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 200 0 0 {name=RP W=1.41 L=32.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 170 0 1 {name=l4 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 260 230 0 1 {name=l5 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {RP: W=1.41 L=32.6: R_d; step = 2 I_u R_d ~ 13.2 mV at tt, 12.2-14.2 mV over the corners, as the loads' resistance moves} 300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RN W=1.41 L=32.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l7 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 520 230 0 1 {name=l8 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 500 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {RN: matched to RP} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CP model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 230 0 1 {name=l11 sig_type=std_logic lab=thp}
T {CP: W=5.5 L=5.5 MIM ~ 65 fF to VDD: the slicer's kick then moves thp - thn as it moves outp - outn, so the threshold refers ~1:1 (1.05 with 0.25 pF); R_d C ~ 0.5 ns} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CN model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l13 sig_type=std_logic lab=thn}
T {CN: matched to CP} 1080 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=Md L=4 W=1 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l14 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l15 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {W=1 L=4 mult=6: diode of 6 units carrying ibth (~5 uA from bias_gen), so I_u = ibth / 6; L=4 for matching and output resistance} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 420 0 0 {name=Mufix L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 390 0 1 {name=l38 sig_type=std_logic lab=tfix}
C {devices/lab_pin.sym} 760 420 0 0 {name=l39 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 800 450 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 420 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {fixed unit: centres the code range on code 0 (thp - thn = 2 code I_u R_d)} 820 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=Msfix L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l42 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l44 sig_type=std_logic lab=tfix}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {always-on switch: the fixed unit sees the steered units' V_DS} 1080 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=Mu0 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l46 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l47 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {bit 0: one unit} 1340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 420 0 0 {name=Msn0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l50 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l51 sig_type=std_logic lab=thr0}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l52 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1580 420 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {W=1 L=0.15: steering switch to thn's load; on, it cascodes the units} 1600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 420 0 0 {name=Msp0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 390 0 1 {name=l54 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l55 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l56 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1840 420 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {steering switch to thp's load, as Msn0} 1860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mi0n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l58 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} -20 640 0 0 {name=l59 sig_type=std_logic lab=thr0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {W=0.42/0.84: local inverter, the switch pair's other gate (the code is static while probing)} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=Mi0p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 670 0 1 {name=l62 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 240 640 0 0 {name=l63 sig_type=std_logic lab=thr0}
C {devices/lab_pin.sym} 280 610 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 640 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {inverter of bit 0, PMOS} 300 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=Mu1 L=4 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l66 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 500 640 0 0 {name=l67 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 540 670 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 640 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {W=1 L=4 mult=2: bit 1's 2 units} 560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=Msn1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l74 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l75 sig_type=std_logic lab=thr1}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l76 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {bit 1 to thn's load when set, as Msn0} 1080 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=Msp1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l78 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l79 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l80 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {bit 1 to thp's load when clear, as Msn0} 1340 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=Mi1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l82 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l83 sig_type=std_logic lab=thr1}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {inverter of bit 1, as Mi0n} 1600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 640 0 0 {name=Mi1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l86 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l87 sig_type=std_logic lab=thr1}
C {devices/lab_pin.sym} 1840 610 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {inverter of bit 1, PMOS} 1860 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=Mu2 L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l90 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 860 0 0 {name=l91 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 20 890 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 860 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {W=1 L=4 mult=4: bit 2's 4 units} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 860 0 0 {name=Msn2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l106 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l107 sig_type=std_logic lab=thr2}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l108 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {bit 2 to thn's load when set, as Msn0} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 860 0 0 {name=Msp2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l110 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l111 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1320 890 0 1 {name=l112 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1320 860 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {bit 2 to thp's load when clear, as Msn0} 1340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 860 0 0 {name=Mi2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l114 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l115 sig_type=std_logic lab=thr2}
C {devices/lab_pin.sym} 1580 890 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 860 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {inverter of bit 2, as Mi0n} 1600 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 860 0 0 {name=Mi2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 890 0 1 {name=l118 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1800 860 0 0 {name=l119 sig_type=std_logic lab=thr2}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 860 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {inverter of bit 2, PMOS} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=Mu3 L=4 W=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l122 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l123 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {W=1 L=4 mult=8: bit 3's 8 units} 40 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Msn3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l154 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l155 sig_type=std_logic lab=thr3}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l156 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {bit 3 to thn's load when set, as Msn0} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=Msp3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l158 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l159 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l160 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 280 1300 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {bit 3 to thp's load when clear, as Msn0} 300 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=Mi3n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l162 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l163 sig_type=std_logic lab=thr3}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l165 sig_type=std_logic lab=VSS}
T {inverter of bit 3, as Mi0n} 560 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1300 0 0 {name=Mi3p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l166 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l167 sig_type=std_logic lab=thr3}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l169 sig_type=std_logic lab=VDD}
T {inverter of bit 3, PMOS} 820 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=Mu4 L=4 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l170 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l171 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {W=1 L=4 mult=16: bit 4's 16 units} 1080 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1740 0 0 {name=Msn4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1710 0 1 {name=l234 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1020 1740 0 0 {name=l235 sig_type=std_logic lab=thr4}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l236 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1060 1740 0 1 {name=l237 sig_type=std_logic lab=VSS}
T {bit 4 to thn's load when set, as Msn0} 1080 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1740 0 0 {name=Msp4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1710 0 1 {name=l238 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1280 1740 0 0 {name=l239 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l240 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1320 1740 0 1 {name=l241 sig_type=std_logic lab=VSS}
T {bit 4 to thp's load when clear, as Msn0} 1340 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1740 0 0 {name=Mi4n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1710 0 1 {name=l242 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 1540 1740 0 0 {name=l243 sig_type=std_logic lab=thr4}
C {devices/lab_pin.sym} 1580 1770 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1740 0 1 {name=l245 sig_type=std_logic lab=VSS}
T {inverter of bit 4, as Mi0n} 1600 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1740 0 0 {name=Mi4p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1770 0 1 {name=l246 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 1800 1740 0 0 {name=l247 sig_type=std_logic lab=thr4}
C {devices/lab_pin.sym} 1840 1710 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 1740 0 1 {name=l249 sig_type=std_logic lab=VDD}
T {inverter of bit 4, PMOS} 1860 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=Mu5 L=4 W=1 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l250 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l251 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l253 sig_type=std_logic lab=VSS}
T {W=1 L=4 mult=32: bit 5's 32 units (one device of 32 fingers missed 32 units by up to 0.27 step at ff_hot; mult keeps the unit's model)} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2840 0 0 {name=Msn5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l378 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l379 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l380 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l381 sig_type=std_logic lab=VSS}
T {bit 5 steers to thn when clear} 40 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2840 0 0 {name=Msp5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2810 0 1 {name=l382 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l383 sig_type=std_logic lab=thr5}
C {devices/lab_pin.sym} 280 2870 0 1 {name=l384 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 280 2840 0 1 {name=l385 sig_type=std_logic lab=VSS}
T {bit 5 steers to thp when set (weight -32)} 300 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2840 0 0 {name=Mi5n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2810 0 1 {name=l386 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 500 2840 0 0 {name=l387 sig_type=std_logic lab=thr5}
C {devices/lab_pin.sym} 540 2870 0 1 {name=l388 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2840 0 1 {name=l389 sig_type=std_logic lab=VSS}
T {inverter of bit 5, as Mi0n} 560 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2840 0 0 {name=Mi5p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2870 0 1 {name=l390 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 760 2840 0 0 {name=l391 sig_type=std_logic lab=thr5}
C {devices/lab_pin.sym} 800 2810 0 1 {name=l392 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2840 0 1 {name=l393 sig_type=std_logic lab=VDD}
T {inverter of bit 5, PMOS} 820 2820 0 0 0.2 0.2 {}

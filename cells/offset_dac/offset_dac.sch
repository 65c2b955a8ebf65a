v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {offset_dac: 5-bit binary current DAC that steers offset current into outp (bit = 1) or outn (bit = 0),} -400 -200 0 0 0.3 0.3 {}
T {plus a half-step unit (I_u/2) into outn while cal_short = 1 and into outp while cal_short = 0.} -400 -170 0 0 0.3 0.3 {}
T {Every unit is an nfet_01v8 W=2 L=1 (the geometry of the bias_gen diode on vbdac); a bit's 2^k units are one instance with mult = 2^k, whose mismatch the kit draws for their whole area.} -400 -140 0 0 0.3 0.3 {}
T {I_u follows the slope code: I_u = (10 uA / 4) x n(code) / 4, n(code) = 20 - 2*slope0 - 4*slope1 - 8*slope2 PMOS units,} -400 -110 0 0 0.3 0.3 {}
T {so I_u ~ 1/K(code), K = 1 + gm R_deg / 2 (1/K is close to linear in the code), and the input-referred range 30 I_u K / gm} -400 -80 0 0 0.3 0.3 {}
T {stays within ~37-52 mV over codes and corners (dac bench). Retune: the counts of always-on units and of the units that} -400 -50 0 0 0.3 0.3 {}
T {each slope bit turns off (n = 20 - 2 x code here: 1/K of the stage is close to linear in the code).} -400 -20 0 0 0.3 0.3 {}
T {Steering gates: complementary inverter outputs on vddf, a local supply filtered by Rf and Cf, so VDD ripple does not reach} -400 10 0 0 0.3 0.3 {}
T {the outputs differentially by code. Common-mode current 31.5 I_u does not depend on the code.} -400 40 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=vbdac}
C {devices/ipin.sym} -400 220 0 0 {name=p4 lab=slope2}
C {devices/ipin.sym} -400 260 0 0 {name=p5 lab=slope1}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=slope0}
C {devices/ipin.sym} -400 340 0 0 {name=p7 lab=dac4}
C {devices/ipin.sym} -400 380 0 0 {name=p8 lab=dac3}
C {devices/ipin.sym} -400 420 0 0 {name=p9 lab=dac2}
C {devices/ipin.sym} -400 460 0 0 {name=p10 lab=dac1}
C {devices/ipin.sym} -400 500 0 0 {name=p11 lab=dac0}
C {devices/ipin.sym} -400 540 0 0 {name=p12 lab=cal_short}
C {devices/iopin.sym} -400 580 0 0 {name=p13 lab=outp}
C {devices/iopin.sym} -400 620 0 0 {name=p14 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rf W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 230 0 0 {name=l2 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {W=0.35 L=50: ~50 kOhm; no DC load (static CMOS), pole with Cf ~ 3 MHz} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=Cf model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 0 {name=l4 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 240 230 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {22x22 um MIM ~ 1.0 pF: holds vddf for the steering gates} 280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=Mr L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l6 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 460 200 0 0 {name=l7 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 500 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {W=2 L=1: copy of the bias_gen diode, 10 uA} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=Mpd L=1 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l10 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 740 170 0 1 {name=l12 sig_type=std_logic lab=vpd1}
C {devices/lab_pin.sym} 740 200 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {W=2 L=1 mult=4: PMOS diode, each unit carries 10/4 uA; no MIM on vpb, so 10 uA slews it down in ~30 ns at start-up} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=Mpdw L=0.15 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l14 sig_type=std_logic lab=vpd1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 170 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 200 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {W=1 L=0.15 mult=4: always-on copy of the unit switches: the diode units see the same source drop} 1000 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 420 0 0 {name=Mpw_on L=0.15 W=1 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 1 {name=l42 sig_type=std_logic lab=vpu1}
C {devices/lab_pin.sym} 220 420 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 390 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 420 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {W=1 L=0.15 mult=6: source switches of the always-on units, gate VSS: V_SG = VDD when on, so a few mV of drop} 280 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 420 0 0 {name=Mpu_on L=1 W=2 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 1 {name=l46 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 460 420 0 0 {name=l47 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 500 390 0 1 {name=l48 sig_type=std_logic lab=vpu1}
C {devices/lab_pin.sym} 500 420 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {W=2 L=1 mult=6: PMOS current units, always on} 520 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=Mpw_s0 L=0.15 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l90 sig_type=std_logic lab=vpu7}
C {devices/lab_pin.sym} 700 640 0 0 {name=l91 sig_type=std_logic lab=slope0}
C {devices/lab_pin.sym} 740 610 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 640 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {W=1 L=0.15 mult=2: source switches, gate slope0: V_SG = VDD when on, so a few mV of drop} 760 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 640 0 0 {name=Mpu_s0 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 670 0 1 {name=l94 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 940 640 0 0 {name=l95 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 980 610 0 1 {name=l96 sig_type=std_logic lab=vpu7}
C {devices/lab_pin.sym} 980 640 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {W=2 L=1 mult=2: PMOS current units, off while slope0 = 1} 1000 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 640 0 0 {name=Mpw_s1 L=0.15 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l106 sig_type=std_logic lab=vpu9}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l107 sig_type=std_logic lab=slope1}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {W=1 L=0.15 mult=4: source switches, gate slope1: V_SG = VDD when on, so a few mV of drop} 1720 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 640 0 0 {name=Mpu_s1 L=1 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l110 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l111 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1940 610 0 1 {name=l112 sig_type=std_logic lab=vpu9}
C {devices/lab_pin.sym} 1940 640 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {W=2 L=1 mult=4: PMOS current units, off while slope1 = 1} 1960 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 860 0 0 {name=Mpw_s2 L=0.15 W=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l138 sig_type=std_logic lab=vpu13}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l139 sig_type=std_logic lab=slope2}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {W=1 L=0.15 mult=8: source switches, gate slope2: V_SG = VDD when on, so a few mV of drop} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 860 0 0 {name=Mpu_s2 L=1 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 890 0 1 {name=l142 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l143 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l144 sig_type=std_logic lab=vpu13}
C {devices/lab_pin.sym} 1460 860 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {W=2 L=1 mult=8: PMOS current units, off while slope2 = 1} 1480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1300 0 0 {name=Md L=1 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l202 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l203 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1300 0 1 {name=l205 sig_type=std_logic lab=VSS}
T {W=2 L=1 mult=4: diode bank, the geometry of the unit sources: I_u = I_in / 4} 280 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=Cbu model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l218 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {16x16 um MIM ~ 0.5 pF: first pole of the vbu filter} 1240 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1300 0 0 {name=Rbg W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1270 0 0 {name=l220 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 1440 1330 0 0 {name=l221 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {W=0.35 L=20: ~20 kOhm, no DC current (gates only): VDD ripple coupled into vbu by the PMOS drains} 1480 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1300 0 0 {name=Cbg model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1270 0 0 {name=l223 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1680 1330 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {24x24 um MIM ~ 1.2 pF (+ ~0.4 pF of unit gates): vbg pole ~ 5 MHz; also divides down what the unit Cgd couple in} 1720 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1300 0 0 {name=Mu4 L=1 W=2 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l225 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l226 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1940 1330 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 1300 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {W=2 L=1 mult=16: bit 4's unit sources} 1960 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1740 0 0 {name=Msp4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1710 0 1 {name=l289 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 1740 0 0 {name=l290 sig_type=std_logic lab=gp4}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l291 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 980 1740 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {W=2 L=0.15: steering pair of bit 4; small, since an on switch adds more drain capacitance than an off one} 1000 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1740 0 0 {name=Msn4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1710 0 1 {name=l293 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 1740 0 0 {name=l294 sig_type=std_logic lab=gn4}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l295 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1220 1740 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1740 0 0 {name=Mgn4n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1710 0 1 {name=l297 sig_type=std_logic lab=gn4}
C {devices/lab_pin.sym} 1420 1740 0 0 {name=l298 sig_type=std_logic lab=dac4}
C {devices/lab_pin.sym} 1460 1770 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1740 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {driver on vddf: gn = NOT dac4} 1480 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1740 0 0 {name=Mgn4p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l301 sig_type=std_logic lab=gn4}
C {devices/lab_pin.sym} 1660 1740 0 0 {name=l302 sig_type=std_logic lab=dac4}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l303 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1700 1740 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1740 0 0 {name=Mgp4n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1710 0 1 {name=l305 sig_type=std_logic lab=gp4}
C {devices/lab_pin.sym} 1900 1740 0 0 {name=l306 sig_type=std_logic lab=gn4}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 1740 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {gp = dac4} 1960 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1740 0 0 {name=Mgp4p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1770 0 1 {name=l309 sig_type=std_logic lab=gp4}
C {devices/lab_pin.sym} 2140 1740 0 0 {name=l310 sig_type=std_logic lab=gn4}
C {devices/lab_pin.sym} 2180 1710 0 1 {name=l311 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 2180 1740 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=Mu3 L=1 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l313 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l314 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {W=2 L=1 mult=8: bit 3's unit sources} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1960 0 0 {name=Msp3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1930 0 1 {name=l345 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1900 1960 0 0 {name=l346 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 1940 1990 0 1 {name=l347 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1940 1960 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {W=2 L=0.15: steering pair of bit 3; small, since an on switch adds more drain capacitance than an off one} 1960 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1960 0 0 {name=Msn3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1930 0 1 {name=l349 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2140 1960 0 0 {name=l350 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 2180 1990 0 1 {name=l351 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 2180 1960 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2180 0 0 {name=Mgn3n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l353 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l354 sig_type=std_logic lab=dac3}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {driver on vddf: gn = NOT dac3} 40 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2180 0 0 {name=Mgn3p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2210 0 1 {name=l357 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 220 2180 0 0 {name=l358 sig_type=std_logic lab=dac3}
C {devices/lab_pin.sym} 260 2150 0 1 {name=l359 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 260 2180 0 1 {name=l360 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 2180 0 0 {name=Mgp3n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2150 0 1 {name=l361 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 460 2180 0 0 {name=l362 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 500 2210 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2180 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {gp = dac3} 520 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2180 0 0 {name=Mgp3p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2210 0 1 {name=l365 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l366 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 740 2150 0 1 {name=l367 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 740 2180 0 1 {name=l368 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 2180 0 0 {name=Mu2 L=1 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2150 0 1 {name=l369 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 940 2180 0 0 {name=l370 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 980 2210 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 2180 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {W=2 L=1 mult=4: bit 2's unit sources} 1000 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2180 0 0 {name=Msp2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2150 0 1 {name=l385 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1900 2180 0 0 {name=l386 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 1940 2210 0 1 {name=l387 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1940 2180 0 1 {name=l388 sig_type=std_logic lab=VSS}
T {W=1 L=0.15: steering pair of bit 2; small, since an on switch adds more drain capacitance than an off one} 1960 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2180 0 0 {name=Msn2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2150 0 1 {name=l389 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2140 2180 0 0 {name=l390 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 2180 2210 0 1 {name=l391 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2180 2180 0 1 {name=l392 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Mgn2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l393 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l394 sig_type=std_logic lab=dac2}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l396 sig_type=std_logic lab=VSS}
T {driver on vddf: gn = NOT dac2} 40 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2400 0 0 {name=Mgn2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2430 0 1 {name=l397 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l398 sig_type=std_logic lab=dac2}
C {devices/lab_pin.sym} 260 2370 0 1 {name=l399 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 260 2400 0 1 {name=l400 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 2400 0 0 {name=Mgp2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2370 0 1 {name=l401 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 460 2400 0 0 {name=l402 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 500 2430 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {gp = dac2} 520 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2400 0 0 {name=Mgp2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l405 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l406 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l407 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l408 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 2400 0 0 {name=Mu1 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l409 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l410 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 980 2430 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 2400 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {W=2 L=1 mult=2: bit 1's unit sources} 1000 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2400 0 0 {name=Msp1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2370 0 1 {name=l417 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l418 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 1460 2430 0 1 {name=l419 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1460 2400 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {W=1 L=0.15: steering pair of bit 1; small, since an on switch adds more drain capacitance than an off one} 1480 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2400 0 0 {name=Msn1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l421 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l422 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 1700 2430 0 1 {name=l423 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1700 2400 0 1 {name=l424 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2400 0 0 {name=Mgn1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2370 0 1 {name=l425 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 1900 2400 0 0 {name=l426 sig_type=std_logic lab=dac1}
C {devices/lab_pin.sym} 1940 2430 0 1 {name=l427 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 2400 0 1 {name=l428 sig_type=std_logic lab=VSS}
T {driver on vddf: gn = NOT dac1} 1960 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2400 0 0 {name=Mgn1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2430 0 1 {name=l429 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 2140 2400 0 0 {name=l430 sig_type=std_logic lab=dac1}
C {devices/lab_pin.sym} 2180 2370 0 1 {name=l431 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 2180 2400 0 1 {name=l432 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=Mgp1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l433 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l434 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l435 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l436 sig_type=std_logic lab=VSS}
T {gp = dac1} 40 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2620 0 0 {name=Mgp1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2650 0 1 {name=l437 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 220 2620 0 0 {name=l438 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 260 2590 0 1 {name=l439 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 260 2620 0 1 {name=l440 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 2620 0 0 {name=Mu0 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2590 0 1 {name=l441 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 460 2620 0 0 {name=l442 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 500 2650 0 1 {name=l443 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2620 0 1 {name=l444 sig_type=std_logic lab=VSS}
T {W=2 L=1: bit 0's unit source} 520 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2620 0 0 {name=Msp0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2590 0 1 {name=l445 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 2620 0 0 {name=l446 sig_type=std_logic lab=gp0}
C {devices/lab_pin.sym} 740 2650 0 1 {name=l447 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 740 2620 0 1 {name=l448 sig_type=std_logic lab=VSS}
T {W=1 L=0.15: steering pair of bit 0; small, since an on switch adds more drain capacitance than an off one} 760 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2620 0 0 {name=Msn0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2590 0 1 {name=l449 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 2620 0 0 {name=l450 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 980 2650 0 1 {name=l451 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 980 2620 0 1 {name=l452 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2620 0 0 {name=Mgn0n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2590 0 1 {name=l453 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 1180 2620 0 0 {name=l454 sig_type=std_logic lab=dac0}
C {devices/lab_pin.sym} 1220 2650 0 1 {name=l455 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2620 0 1 {name=l456 sig_type=std_logic lab=VSS}
T {driver on vddf: gn = NOT dac0} 1240 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2620 0 0 {name=Mgn0p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2650 0 1 {name=l457 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 1420 2620 0 0 {name=l458 sig_type=std_logic lab=dac0}
C {devices/lab_pin.sym} 1460 2590 0 1 {name=l459 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1460 2620 0 1 {name=l460 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2620 0 0 {name=Mgp0n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2590 0 1 {name=l461 sig_type=std_logic lab=gp0}
C {devices/lab_pin.sym} 1660 2620 0 0 {name=l462 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 1700 2650 0 1 {name=l463 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 2620 0 1 {name=l464 sig_type=std_logic lab=VSS}
T {gp = dac0} 1720 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2620 0 0 {name=Mgp0p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2650 0 1 {name=l465 sig_type=std_logic lab=gp0}
C {devices/lab_pin.sym} 1900 2620 0 0 {name=l466 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 1940 2590 0 1 {name=l467 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1940 2620 0 1 {name=l468 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2620 0 0 {name=Mh1 L=1 W=2.27 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2590 0 1 {name=l469 sig_type=std_logic lab=th_m}
C {devices/lab_pin.sym} 2140 2620 0 0 {name=l470 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 2180 2650 0 1 {name=l471 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 2620 0 1 {name=l472 sig_type=std_logic lab=VSS}
T {W=2.27 L=1, two in series: the half-step unit, I_u/2 (W=2 gave 0.44 of a code step, the stack runs below half)} 2200 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2840 0 0 {name=Mh2 L=1 W=2.27 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l473 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l474 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l475 sig_type=std_logic lab=th_m}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l476 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 2840 0 0 {name=Mhp L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2810 0 1 {name=l477 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 2840 0 0 {name=l478 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 260 2870 0 1 {name=l479 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 260 2840 0 1 {name=l480 sig_type=std_logic lab=VSS}
T {half-step steering: into outp while cal_short = 0} 280 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2840 0 0 {name=Mhn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2810 0 1 {name=l481 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 460 2840 0 0 {name=l482 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 500 2870 0 1 {name=l483 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 500 2840 0 1 {name=l484 sig_type=std_logic lab=VSS}
T {into outn while cal_short = 1} 520 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2840 0 0 {name=Mhd1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2810 0 1 {name=l485 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 700 2840 0 0 {name=l486 sig_type=std_logic lab=cal_short}
C {devices/lab_pin.sym} 740 2870 0 1 {name=l487 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2840 0 1 {name=l488 sig_type=std_logic lab=VSS}
T {hp = NOT cal_short} 760 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2840 0 0 {name=Mhd1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2870 0 1 {name=l489 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 940 2840 0 0 {name=l490 sig_type=std_logic lab=cal_short}
C {devices/lab_pin.sym} 980 2810 0 1 {name=l491 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 980 2840 0 1 {name=l492 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2840 0 0 {name=Mhd2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2810 0 1 {name=l493 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1180 2840 0 0 {name=l494 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1220 2870 0 1 {name=l495 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2840 0 1 {name=l496 sig_type=std_logic lab=VSS}
T {hn = cal_short} 1240 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2840 0 0 {name=Mhd2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2870 0 1 {name=l497 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1420 2840 0 0 {name=l498 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1460 2810 0 1 {name=l499 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1460 2840 0 1 {name=l500 sig_type=std_logic lab=VDD}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cmfb_ota: five-transistor NMOS-input OTA on the divided sensed CM; dominant pole at vcmfb} -400 -300 0 0 0.4 0.4 {}
T {Ports: VDD VSS vcm_s vcm_ref vbn vcmfb pd.} -400 -260 0 0 0.25 0.25 {}
T {RA with eq_core's two sensing resistors divides the output CM by 0.75; bias_gen divides vcm_ref alike, so the} -400 -238 0 0 0.25 0.25 {}
T {NMOS pair sits near 1 V at every corner: its tail keeps > 0.15 V and its output reaches the trim tails' gate.} -400 -216 0 0 0.25 0.25 {}
T {vcm_s on the mirror side: output CM up -> vcmfb up -> trim tails pull more -> output CM down.} -400 -194 0 0 0.25 0.25 {}
T {Power-down (pd high): MCL clamps vcmfb to VSS (floating, it would hold the trim tails on), MSA opens RA's return, so the} -400 -172 0 0 0.25 0.25 {}
T {sensing path carries no current and the outputs rest at VDD, and MSM opens the mirror's supply; bias_gen's vbn clamp stops the tail.} -400 -150 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vcm_s}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=vcm_ref}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=vcmfb}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=pd}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA W=0.69 L=37.94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vcm_s}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RA: W=0.69 L=37.94: 18.0 kOhm, divides the sensed CM by 0.75 (as bias_gen divides vcm_ref)} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l4 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=vcm_s}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {M1: W=10 L=0.5: 10 uA near weak inversion, low V_GS for the input range; input on the mirror side} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l8 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=vcm_ref}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {M2: matched to M1} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 sig_type=std_logic lab=vdd_m}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {M3: W=4 L=1: mirror load, long for output resistance} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l16 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 sig_type=std_logic lab=vdd_m}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {M4: matched to M3} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {M5: W=16 L=1: 20 uA tail, 1:1 with bias_gen's vbn diode} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l24 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 0 230 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {CC: W=20 L=20: 0.8 pF, dominant pole and decoupling of vcmfb} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l27 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l28 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {MPI/MNI: W=0.84/0.42 L=0.15: local inverter, pdb for MSA (~3 fF of gate); no static current} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l30 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l31 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {MNI: the inverter's NMOS} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MCL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l34 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l35 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {MCL: W=1 L=0.5: vcmfb to VSS with pd, the trim tails off (vcmfb below a tenth in 8 ns at tt); off in operation, L=0.5 for low leakage on this high-impedance node} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MSA L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l38 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l39 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {MSA: W=12 nf=6 L=0.15: RA's return to VSS, on in operation, open with pd. Twin of bias_gen's MSR2 (W=8 nf=4): resistances in RA : RR2, so the two dividers shift alike. At tt: 77.3 Ohm against RA's 18.39 kOhm (0.42 %); MSR2 116.0 Ohm against RR2's 27.60 kOhm} 1640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MSM L=0.15 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l47 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l48 sig_type=std_logic lab=vdd_m}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {MSM: W=24 nf=6 L=0.15: the mirror's supply, on in operation, open with pd: with both inputs at VDD in power-down, the pair would pass the mirror's current into MCL (85 uA at tt). At tt 159 Ohm, 3.0 mV at 18.9 uA; W=4 (24 mV) cost 0.15 deg of CMFB phase margin at tt} 2040 180 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: low-voltage cascode mirrors from the 50 uA reference; vcm_ref replica of the load} -400 -420 0 0 0.4 0.4 {}
T {Ports: VDD VSS iref vtail vbn vcm_ref ibstr vbdac ibth pd. No self-biased loop: every branch is driven from the bench reference,} -400 -370 0 0 0.25 0.25 {}
T {so there is no zero-current state (iref -> NMOS reference -> MNP/MNPC -> PMOS reference -> PMOS outputs, all feed-forward).} -400 -348 0 0 0.25 0.25 {}
T {NMOS reference: iref enters at vcn; RCN drops I R ~ 0.35 V to vbref, the gate of MREF; MREFC (gate vcn) holds MREF at} -400 -326 0 0 0.25 0.25 {}
T {V_DS = I R - (V_GS,C - V_GS,M) ~ 0.27-0.32 V over the corners, as the stage tails (V_DS 0.29-0.43 V), so vtail copies 50 uA} -400 -304 0 0 0.25 0.25 {}
T {without the V_DS error of a plain diode. vcn biases every NMOS cascode; vbref, RC filtered, is vtail.} -400 -282 0 0 0.25 0.25 {}
T {PMOS reference: MNP/MNPC sink 25 uA through MPD/MPDC and RCP (I R ~ 0.15 V); vpg biases the PMOS mirrors, vpc their cascodes.} -400 -260 0 0 0.25 0.25 {}
T {Outputs: MPN/MPNC 20 uA into the vbn diode (cmfb_ota tail), MPB/MPBC 4.1 uA into slope_dac (ibstr), MPA/MPAC 10 uA into} -400 -238 0 0 0.25 0.25 {}
T {the vbdac diode MBD (W=4 L=2, matched by Mr in offset_dac), MNR/MNRC 54 uA through RR1 for vcm_ref, MPT/MPTC 5 uA into eye_dac (ibth).} -400 -216 0 0 0.25 0.25 {}
T {Fingers are ~6 um throughout, so W sets the ratios.} -400 -106 0 0 0.25 0.25 {}
T {Power-down (pd high): MCBR, MCTL, MCBN, MCBD, MCBV and MCTH clamp every NMOS gate that leaves the block (and vbref) to VSS, MCPG the PMOS} -400 -84 0 0 0.25 0.25 {}
T {mirrors' gate vpg to VDD, and MSR2 opens the vcm_ref divider (vcm_ref rests at VDD): no static current. The clamps are off in operation.} -400 -62 0 0 0.25 0.25 {}
T {Every output current is set by cascoded devices whose V_DS does not follow VDD: VDD ripple on vbdac is ~3 mV/V at 1 MHz} -400 -194 0 0 0.25 0.25 {}
T {(uncascoded mirrors let ~34 mV/V through); vtail, vbdac, vcm_ref are RC decoupled and vpg is held to VDD by CPG (R7).} -400 -172 0 0 0.25 0.25 {}
T {vcm_ref = 0.75 (VDD - 20 R_L x 54 uA): a divided replica of the load, so the CMFB sets the load current whatever the} -400 -150 0 0 0.25 0.25 {}
T {resistor corner.} -400 -128 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=vtail}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=vcm_ref}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=ibstr}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=vbdac}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=ibth}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=pd}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RCN W=0.69 L=13.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RCN: W=0.69 L=13.8: ~7 kOhm, I R ~ 0.35 V at 50 uA: MREF at V_DS 0.27-0.32 V over the corners, as the stage tails} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MREFC L=0.45 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l4 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 720 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {MREFC: W=12 L=0.45 nf=2: cascode of the reference, same size as MREF} 740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MREF L=0.45 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l8 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {MREF: W=12 L=0.45 nf=2: one unit at 50 uA; the stage tails are 13 units of the same L, so vtail copies it at equal V_DS; L=0.45 lowers the tail noise} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNPC L=0.45 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l12 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l14 sig_type=std_logic lab=xnp}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {MNPC: W=6 L=0.45: cascode of MNP, same finger; V_DS 0.11 V left at ss_cold (vpc 0.42 V)} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNP L=0.45 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l16 sig_type=std_logic lab=xnp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l17 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MNP: W=6 L=0.45 nf=1: 25 uA (half of MREF, same 6 um finger) into the PMOS reference} 2840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MNRC L=0.45 W=12.6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l20 sig_type=std_logic lab=vcm_ref}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l21 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l22 sig_type=std_logic lab=xnr}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {MNRC: W=12.6 L=0.45 nf=2: cascode of MNR, same size} 3540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MNR L=0.45 W=12.6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l24 sig_type=std_logic lab=xnr}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l25 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MNR: W=12.6 L=0.45 nf=2: 54 uA replica: the load carries 20 x 54 uA = 1.08 mA a side, the pair 1 mA plus the DAC and sensing shares} 4240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPD L=0.5 W=60 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l29 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 280 0 1 {name=l30 sig_type=std_logic lab=xpd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {MPD: W=60 L=0.5 nf=10: PMOS reference at 25 uA; wide (V_ov ~ 0.1 V) so that V_SG stays ~1.1 V at ss_cold and vpc leaves the NMOS sink its V_DS} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=MPDC L=0.5 W=60 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l32 sig_type=std_logic lab=xpd}
C {devices/lab_pin.sym} 680 250 0 0 {name=l33 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 720 280 0 1 {name=l34 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 720 250 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {MPDC: W=60 L=0.5 nf=10: its cascode, same size; V_SD 0.7-1.0 V (standard V_th: an LVT cascode had V_SD < V_DS,sat at ff_hot)} 740 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 250 0 0 {name=RCP W=0.69 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l36 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l37 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {RCP: W=0.69 L=12.3: ~6 kOhm, I R ~ 0.15 V at 25 uA: the PMOS mirrors at V_SD 0.12-0.15 V (V_DS,sat 0.09-0.11 V); more starves MNPC and ibstr at ss_cold} 1440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 250 0 0 {name=CPG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 280 0 1 {name=l40 sig_type=std_logic lab=vpg}
T {CPG: W=10 L=10: 0.2 pF, holds V_SG of the PMOS mirrors against VDD ripple above ~10 MHz} 2140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPN L=0.5 W=46.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 sig_type=std_logic lab=xpn}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MPN: W=46.4 L=0.5 nf=8: 0.8 of MPD (5.8 um fingers): 20 uA for the vbn diode} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MPNC L=0.5 W=46.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l45 sig_type=std_logic lab=xpn}
C {devices/lab_pin.sym} 680 500 0 0 {name=l46 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 720 530 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 500 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MPNC: W=46.4 L=0.5 nf=8: cascode of MPN} 740 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPB L=0.5 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l50 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l51 sig_type=std_logic lab=xpb}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MPB: W=9 L=0.5 nf=2: 4.1 uA into the slope_dac string (code 0 overdrive ~0.39 V); more widens the span at ff_hot but lowers K at mid codes at ss_cold, where the offset DAC range is least (37 mV at 4.1 uA, 34 mV at 4.4 uA)} 1440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MPBC L=0.5 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l53 sig_type=std_logic lab=xpb}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l54 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l55 sig_type=std_logic lab=ibstr}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MPBC: W=9 L=0.5 nf=2: cascode of MPB; ibstr (tap 0) at 1.42 V at ss_cold leaves MPBC 0.15 V against V_DS,sat 0.09 V} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=MPA L=0.5 W=23.2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l58 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l59 sig_type=std_logic lab=xpa}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MPA: W=23.2 L=0.5 nf=4: 0.4 of MPD: 10 uA into the vbdac diode (9.7-10.1 uA over the corners)} 2840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 500 0 0 {name=MPAC L=0.5 W=23.2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l61 sig_type=std_logic lab=xpa}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l62 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 3520 530 0 1 {name=l63 sig_type=std_logic lab=dacd}
C {devices/lab_pin.sym} 3520 500 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MPAC: W=23.2 L=0.5 nf=4: cascode of MPA} 3540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MBN L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l65 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 750 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 780 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MBN: W=16 L=1: diode for the OTA tail (1:1)} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=MBD L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 1 {name=l69 sig_type=std_logic lab=dacd}
C {devices/lab_pin.sym} 680 750 0 0 {name=l70 sig_type=std_logic lab=dacd}
C {devices/lab_pin.sym} 720 780 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 750 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MBD: W=4 L=2 nf=1: the DAC reference diode at 10 uA; four times the area of W=2 L=1, so its copy in offset_dac (Mr) errs by half as much} 740 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RFT W=0.35 L=19.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l73 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l74 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {RFT: W=0.35 L=19.57: 20 kOhm, with CFT low-pass (8 MHz) on vtail} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1000 0 0 {name=CFT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 970 0 1 {name=l76 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 700 1030 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {CFT: W=20 L=20: 0.8 pF decoupling of vtail} 740 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=RR1 W=1.41 L=38.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l79 sig_type=std_logic lab=vcm_ref}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {RR1: W=1.41 L=38.73: 20 x R_L; with 54 uA it drops what R_L drops at 1.08 mA} 1440 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1000 0 0 {name=RR2 W=1.41 L=118.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l81 sig_type=std_logic lab=vcm_ref}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l82 sig_type=std_logic lab=vrr2}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {RR2: W=1.41 L=118.63: 3 x RR1: the same division as the CM sensing (RA against RS1 || RS2)} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1000 0 0 {name=CCR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 970 0 1 {name=l84 sig_type=std_logic lab=vcm_ref}
C {devices/lab_pin.sym} 2800 1030 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {CCR: W=10 L=10: 0.2 pF, filters the replica mirror noise} 2840 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 1000 0 0 {name=RFD W=0.35 L=19.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 970 0 1 {name=l86 sig_type=std_logic lab=dacd}
C {devices/lab_pin.sym} 3500 1030 0 1 {name=l87 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {RFD: W=0.35 L=19.57: 20 kOhm, with CFD low-pass (~20 MHz) on vbdac} 3540 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1000 0 0 {name=CFD model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 970 0 1 {name=l89 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 4200 1030 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {CFD: W=14 L=14: 0.4 pF decoupling of vbdac; 0.8 pF held the offset DAC start-up to 0.32 us at ss_cold (0.27 us with 0.4 pF)} 4240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 500 0 0 {name=MPT L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 470 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 500 0 0 {name=l92 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 4220 530 0 1 {name=l93 sig_type=std_logic lab=xpt}
C {devices/lab_pin.sym} 4220 500 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {MPT: W=12 L=0.5 nf=2: 0.2 of MPD (6 um fingers): 5 uA into the eye_dac diode (ibth), I_u = ibth / 6} 4240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 500 0 0 {name=MPTC L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 470 0 1 {name=l95 sig_type=std_logic lab=xpt}
C {devices/lab_pin.sym} 4880 500 0 0 {name=l96 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 4920 530 0 1 {name=l97 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 4920 500 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {MPTC: W=12 L=0.5 nf=2: cascode of MPT; ibth sits at the eye_dac diode's V_GS (~0.7 V), far below vpc} 4940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l100 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l101 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {MPI/MNI: W=0.84/0.42 L=0.15: local inverter, pdb for MCPG and MSR2 (~5 fF of gates); no static current} 40 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1220 0 1 {name=l103 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l104 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {MNI: the inverter's NMOS} 740 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1250 0 0 {name=MCPG L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l108 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l109 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {MCPG: W=1 L=0.15: vpg to VDD with pd, every PMOS mirror off (vpc follows through RCP); off in operation (V_SG = 0)} 1440 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MCBR L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1220 0 1 {name=l111 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l112 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {MCBR: W=1 L=0.15: vbref to VSS with pd: MREF, MNP, MNR off; iref then rests near VSS through RCN} 2140 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1250 0 0 {name=MCTL L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1220 0 1 {name=l115 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 2780 1250 0 0 {name=l116 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2820 1280 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 1250 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {MCTL: W=1 L=0.15: vtail to VSS with pd (the stage tails' gate; CFT discharged at once, not through RFT)} 2840 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1250 0 0 {name=MCBN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1220 0 1 {name=l119 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3480 1250 0 0 {name=l120 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3520 1280 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 1250 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {MCBN: W=1 L=0.15: vbn to VSS with pd (cmfb_ota's tail)} 3540 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MCBD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l123 sig_type=std_logic lab=dacd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l124 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {MCBD: W=1 L=0.15: the vbdac diode MBD to VSS with pd} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MCBV L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l127 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l128 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {MCBV: W=1 L=0.15: vbdac to VSS with pd (offset_dac's gate; CFD discharged at once, not through RFD)} 740 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MCTH L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l131 sig_type=std_logic lab=ibth}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l132 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {MCTH: W=1 L=0.15: ibth to VSS with pd: eye_dac's diode gate would otherwise decay for microseconds with its units on} 1440 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MSR2 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l135 sig_type=std_logic lab=vrr2}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l136 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {MSR2: W=8 nf=4 L=0.15: RR2's return to VSS, on in operation, open with pd. Twin of cmfb_ota's MSA (W=12 nf=6, same 2 um fingers and L): the switches are in RA : RR2 = 2 : 3, so both dividers shift alike at every corner and the 0.75 ratio holds. Operating point at tt: MSR2 116.0 Ohm against RR2's 27.60 kOhm, MSA 77.3 Ohm against RA's 18.39 kOhm, 0.42 % each; W=2 nf=2 (1.2 %) moved vcm_ref by 3.5 mV and the CMFB phase margin by 0.07 deg at ss_cold} 2140 1480 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {eye_slicer: StrongARM latch with two matched NMOS input pairs (differential difference), then a NAND SR latch.} -400 -290 0 0 0.3 0.3 {}
T {mon = 1 when V(inp) - V(inn) > V(thp) - V(thn) at the decision (clk rising, mon_en high); mon holds the last decision.} -400 -260 0 0 0.3 0.3 {}
T {di_p is pulled by inp and thn, di_n by inn and thp: inp above its threshold: di_p falls first, outa falls, q = 1.} -400 -230 0 0 0.3 0.3 {}
T {The clock is gated by mon_en, latched while clk is low: while mon_en is low the slicer stays in reset, so it kicks} -400 -200 0 0 0.3 0.3 {}
T {nothing and loads outp/outn with the reset-state gate capacitance only; a change of mon_en takes effect at the next} -400 -170 0 0 0.3 0.3 {}
T {clock edge and never cuts an evaluation short. Latch, resets, SR latch and output buffer as in strongarm.} -400 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 220 0 0 {name=p4 lab=mon_en}
C {devices/ipin.sym} -400 260 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=inn}
C {devices/ipin.sym} -400 340 0 0 {name=p7 lab=thp}
C {devices/ipin.sym} -400 380 0 0 {name=p8 lab=thn}
C {devices/opin.sym} -400 420 0 0 {name=p9 lab=mon}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mk1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=clkd_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {W=0.42/0.84: clk inverted for the enable latch; light load on the 50 ohm clock line} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=Mk1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l5 sig_type=std_logic lab=clkd_n}
C {devices/lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 280 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {PMOS of the clk inverter} 300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=Ml1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l9 sig_type=std_logic lab=l1p}
C {devices/lab_pin.sym} 500 200 0 0 {name=l10 sig_type=std_logic lab=mon_en}
C {devices/lab_pin.sym} 540 170 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {enable latch, input stage (clocked inverter, on while clk is low)} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=Ml2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l13 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 760 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 800 170 0 1 {name=l15 sig_type=std_logic lab=l1p}
C {devices/lab_pin.sym} 800 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {clock switch of the input stage (PMOS)} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=Ml2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l17 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l18 sig_type=std_logic lab=clkd_n}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l19 sig_type=std_logic lab=l1n}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {clock switch of the input stage (NMOS)} 1080 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=Ml1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l21 sig_type=std_logic lab=l1n}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l22 sig_type=std_logic lab=mon_en}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input stage NMOS (mon_en)} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=Mlin L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l25 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l26 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {latched enable} 1600 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=Mlip L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l29 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l30 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS of the latched-enable inverter} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=Mf1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=f1p}
C {devices/lab_pin.sym} -20 420 0 0 {name=l34 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 20 390 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 420 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {enable latch, keeper (clocked inverter, on while clk is high)} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 420 0 0 {name=Mf2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l37 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 240 420 0 0 {name=l38 sig_type=std_logic lab=clkd_n}
C {devices/lab_pin.sym} 280 390 0 1 {name=l39 sig_type=std_logic lab=f1p}
C {devices/lab_pin.sym} 280 420 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {clock switch of the keeper (PMOS)} 300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 420 0 0 {name=Mf2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 390 0 1 {name=l41 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 500 420 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 540 450 0 1 {name=l43 sig_type=std_logic lab=f1n}
C {devices/lab_pin.sym} 540 420 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {clock switch of the keeper (NMOS)} 560 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 420 0 0 {name=Mf1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 390 0 1 {name=l45 sig_type=std_logic lab=f1n}
C {devices/lab_pin.sym} 760 420 0 0 {name=l46 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 800 450 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 420 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {keeper NMOS} 820 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=Mg1n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l49 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l51 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {W=1/1: NAND of clk and the latched enable, two in series} 1080 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=Mg2n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l53 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l54 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {series NMOS of the NAND (latched enable)} 1340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 420 0 0 {name=Mg1p L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l57 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 420 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {W=1: NAND pull-up (clk)} 1600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 420 0 0 {name=Mg2p L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l61 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l62 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1840 390 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 420 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {W=1: NAND pull-up (enable): clk_n high, latch in reset, while the enable is low} 1860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mc2n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l65 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {W=1/2: as strongarm, drives tail and four resets with ~50 ps edges} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=Mc2p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 670 0 1 {name=l69 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 240 640 0 0 {name=l70 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 280 610 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 640 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {PMOS of the clkb driver} 300 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=Mt L=0.15 W=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 640 0 0 {name=l74 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 540 670 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 640 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {W=3 L=0.15: as strongarm's tail; the four input devices have strongarm's total width} 560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=M1 L=0.3 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 1 {name=l77 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 760 640 0 0 {name=l78 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 800 670 0 1 {name=l79 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 640 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {W=1.8 L=0.3: signal pair, one finger of strongarm's pair: C_in ~2 fF in reset, ~5 fF resolved, so <= 10 fF with the route} 820 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=M2 L=0.3 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l81 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l82 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l83 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {matched to M1 (separate instance)} 1080 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=M1t L=0.3 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l85 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l86 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l87 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {threshold pair matched to the signal pair: equal gm at equal CM, so the threshold refers 1:1 to inp - inn} 1340 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=M2t L=0.3 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l89 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l90 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {matched to M1t} 1600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 640 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 610 0 1 {name=l93 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l94 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l95 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {W=2 L=0.3: NMOS latch pair, as strongarm} 1860 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} -20 860 0 0 {name=l98 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 20 890 0 1 {name=l99 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 20 860 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {matched to M3} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 860 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 890 0 1 {name=l101 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 240 860 0 0 {name=l102 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 280 830 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 860 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {W=2 L=0.3: PMOS latch pair} 300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 860 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 890 0 1 {name=l105 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 500 860 0 0 {name=l106 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 540 830 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 860 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {matched to M5} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 860 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 890 0 1 {name=l109 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 760 860 0 0 {name=l110 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 800 830 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 860 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {W=0.5 L=0.15: resets of outputs and input-pair drains while clkb is low} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 860 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l113 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l114 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {as M7} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 860 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 890 0 1 {name=l117 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l118 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 860 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {as M7} 1340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 860 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 890 0 1 {name=l121 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l122 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 860 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {as M7} 1600 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 860 0 0 {name=Mban L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l125 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1800 860 0 0 {name=l126 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1840 890 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 860 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {W=0.84/0.42: low threshold, flips only once outa has regenerated low} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=Mbap L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l129 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l130 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {weak PMOS of that inverter} 40 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1080 0 0 {name=Mbbn L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1050 0 1 {name=l133 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l134 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 280 1110 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1080 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {as Mban, on outb} 300 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1080 0 0 {name=Mbbp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1110 0 1 {name=l137 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l138 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 540 1050 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1080 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {as Mbap} 560 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1080 0 0 {name=Mcan L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l141 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 760 1080 0 0 {name=l142 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 800 1110 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1080 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {second inverter: active-low set/reset of the NAND latch} 820 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1080 0 0 {name=Mcap L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1110 0 1 {name=l145 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l146 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1060 1050 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1080 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {PMOS of that inverter} 1080 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1080 0 0 {name=Mcbn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1050 0 1 {name=l149 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 1280 1080 0 0 {name=l150 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 1110 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1080 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {as Mcan, on xb} 1340 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1080 0 0 {name=Mcbp L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1110 0 1 {name=l153 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 1540 1080 0 0 {name=l154 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1580 1050 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1080 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {as Mcap} 1600 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1080 0 0 {name=Mqn1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1050 0 1 {name=l157 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1800 1080 0 0 {name=l158 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1840 1110 0 1 {name=l159 sig_type=std_logic lab=q_x}
C {devices/lab_pin.sym} 1840 1080 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {W=0.84: NAND SR latch, holds mon while the slicer is in reset} 1860 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mqn2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l161 sig_type=std_logic lab=q_x}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l162 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {NAND latch, as Mqn1} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1300 0 0 {name=Mqpa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l165 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l166 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1300 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {NAND latch pull-up} 300 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=Mqpb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l169 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l170 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {NAND latch pull-up} 560 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=Mqbn1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l173 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l174 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l175 sig_type=std_logic lab=qb_x}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {other NAND, as Mqn1} 820 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=Mqbn2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l177 sig_type=std_logic lab=qb_x}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l178 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {other NAND, as Mqn2} 1080 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=Mqbpa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l181 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l182 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {other NAND pull-up} 1340 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=Mqbpb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l185 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l186 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {other NAND pull-up} 1600 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1300 0 0 {name=Mo1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1270 0 1 {name=l189 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=l190 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1840 1330 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1300 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {output buffer; Mo3 loads qb alike} 1860 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1520 0 0 {name=Mo1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l193 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l194 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {PMOS of the first buffer inverter} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1520 0 0 {name=Mo2n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1490 0 1 {name=l197 sig_type=std_logic lab=mon}
C {devices/lab_pin.sym} 240 1520 0 0 {name=l198 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 280 1550 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1520 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {W=0.84/1.68: drives the mon route and the logic's input} 300 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1520 0 0 {name=Mo2p L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1550 0 1 {name=l201 sig_type=std_logic lab=mon}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l202 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 540 1490 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1520 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {PMOS of the output inverter} 560 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1520 0 0 {name=Mo3n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1490 0 1 {name=l205 sig_type=std_logic lab=qb_n}
C {devices/lab_pin.sym} 760 1520 0 0 {name=l206 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 800 1550 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1520 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {dummy load on qb, as Mo1n} 820 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1520 0 0 {name=Mo3p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1550 0 1 {name=l209 sig_type=std_logic lab=qb_n}
C {devices/lab_pin.sym} 1020 1520 0 0 {name=l210 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 1490 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1520 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {as Mo1p} 1080 1500 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
L 7 -100 -90 -80 -90 {}
T {VDD} -75 -94 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
L 7 -100 -70 -80 -70 {}
T {VSS} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=clk dir=in}
L 7 -100 -50 -80 -50 {}
T {clk} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=mon_en dir=in}
L 7 -100 -30 -80 -30 {}
T {mon_en} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inp dir=in}
L 7 -100 -10 -80 -10 {}
T {inp} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=in}
L 7 -100 10 -80 10 {}
T {inn} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=thp dir=in}
L 7 -100 30 -80 30 {}
T {thp} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=thn dir=in}
L 7 -100 50 -80 50 {}
T {thn} -75 46 0 0 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=mon dir=out}
L 7 80 70 100 70 {}
T {mon} 75 66 0 1 0.2 0.2 {}
T {@symname} -80 115 0 0 0.25 0.25 {}
T {@name} -80 -135 0 0 0.25 0.25 {}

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
L 4 -60 -130 60 -130 {}
L 4 -60 130 60 130 {}
L 4 -60 -130 -60 130 {}
L 4 60 -130 60 130 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=VDD dir=inout}
L 7 -80 -110 -60 -110 {}
T {VDD} -55 -114 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VSS dir=inout}
L 7 -80 -90 -60 -90 {}
T {VSS} -55 -94 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ibth dir=in}
L 7 -80 -70 -60 -70 {}
T {ibth} -55 -74 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=thr5 dir=in}
L 7 -80 -50 -60 -50 {}
T {thr5} -55 -54 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=thr4 dir=in}
L 7 -80 -30 -60 -30 {}
T {thr4} -55 -34 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=thr3 dir=in}
L 7 -80 -10 -60 -10 {}
T {thr3} -55 -14 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=thr2 dir=in}
L 7 -80 10 -60 10 {}
T {thr2} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=thr1 dir=in}
L 7 -80 30 -60 30 {}
T {thr1} -55 26 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=thr0 dir=in}
L 7 -80 50 -60 50 {}
T {thr0} -55 46 0 0 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=thp dir=out}
L 7 60 70 80 70 {}
T {thp} 55 66 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=thn dir=out}
L 7 60 90 80 90 {}
T {thn} 55 86 0 1 0.2 0.2 {}
T {@symname} -60 135 0 0 0.25 0.25 {}
T {@name} -60 -155 0 0 0.25 0.25 {}

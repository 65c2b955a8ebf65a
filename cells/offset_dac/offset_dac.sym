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
L 4 -60 -150 60 -150 {}
L 4 -60 210 60 210 {}
L 4 -60 -150 -60 210 {}
L 4 60 -150 60 210 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=VDD dir=inout}
L 7 -80 -130 -60 -130 {}
T {VDD} -55 -134 0 0 0.2 0.2 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=VSS dir=inout}
L 7 -80 -110 -60 -110 {}
T {VSS} -55 -114 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vbdac dir=in}
L 7 -80 -90 -60 -90 {}
T {vbdac} -55 -94 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=slope2 dir=in}
L 7 -80 -70 -60 -70 {}
T {slope2} -55 -74 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=slope1 dir=in}
L 7 -80 -50 -60 -50 {}
T {slope1} -55 -54 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=slope0 dir=in}
L 7 -80 -30 -60 -30 {}
T {slope0} -55 -34 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=dac4 dir=in}
L 7 -80 -10 -60 -10 {}
T {dac4} -55 -14 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=dac3 dir=in}
L 7 -80 10 -60 10 {}
T {dac3} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=dac2 dir=in}
L 7 -80 30 -60 30 {}
T {dac2} -55 26 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=dac1 dir=in}
L 7 -80 50 -60 50 {}
T {dac1} -55 46 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=dac0 dir=in}
L 7 -80 70 -60 70 {}
T {dac0} -55 66 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=cal_short dir=in}
L 7 -80 90 -60 90 {}
T {cal_short} -55 86 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=outp dir=inout}
L 7 -80 110 -60 110 {}
T {outp} -55 106 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=outn dir=inout}
L 7 -80 130 -60 130 {}
T {outn} -55 126 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=chg dir=in}
L 7 -80 150 -60 150 {}
T {chg} -55 146 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=kick dir=in}
L 7 -80 170 -60 170 {}
T {kick} -55 166 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=pd dir=in}
L 7 -80 190 -60 190 {}
T {pd} -55 186 0 0 0.2 0.2 {}
T {@symname} -60 215 0 0 0.25 0.25 {}
T {@name} -60 -175 0 0 0.25 0.25 {}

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
L 4 -100 -180 100 -180 {}
L 4 -100 180 100 180 {}
L 4 -100 -180 -100 180 {}
L 4 100 -180 100 180 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VDD dir=inout}
L 7 -120 -160 -100 -160 {}
T {VDD} -95 -164 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VSS dir=inout}
L 7 -120 -140 -100 -140 {}
T {VSS} -95 -144 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=iref dir=inout}
L 7 -120 -120 -100 -120 {}
T {iref} -95 -124 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=vtail dir=out}
L 7 100 -100 120 -100 {}
T {vtail} 95 -104 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=vbn dir=out}
L 7 100 -80 120 -80 {}
T {vbn} 95 -84 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vcm_ref dir=out}
L 7 100 -60 120 -60 {}
T {vcm_ref} 95 -64 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ibstr dir=out}
L 7 100 -40 120 -40 {}
T {ibstr} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vbdac dir=out}
L 7 100 -20 120 -20 {}
T {vbdac} 95 -24 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ibth dir=out}
L 7 100 0 120 0 {}
T {ibth} 95 -4 0 1 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=pd dir=in}
L 7 -120 -100 -100 -100 {}
T {pd} -95 -104 0 0 0.2 0.2 {}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -200 0 0 0.25 0.25 {}

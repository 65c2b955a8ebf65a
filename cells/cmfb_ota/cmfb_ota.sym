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
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VDD dir=inout}
L 7 -120 -120 -100 -120 {}
T {VDD} -95 -124 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VSS dir=inout}
L 7 -120 -100 -100 -100 {}
T {VSS} -95 -104 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vcm_s dir=in}
L 7 -120 -80 -100 -80 {}
T {vcm_s} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vcm_ref dir=in}
L 7 -120 -60 -100 -60 {}
T {vcm_ref} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbn dir=in}
L 7 -120 -40 -100 -40 {}
T {vbn} -95 -44 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vcmfb dir=out}
L 7 100 -20 120 -20 {}
T {vcmfb} 95 -24 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pd dir=in}
L 7 -120 -20 -100 -20 {}
T {pd} -95 -24 0 0 0.2 0.2 {}
T {@symname} -40 145 0 0 0.25 0.25 {}
T {@name} -40 -160 0 0 0.25 0.25 {}

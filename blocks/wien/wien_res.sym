v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
L 4 -120 -80 -100 -80 {}
T {vdd} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbn dir=inout}
L 4 -120 -50 -100 -50 {}
T {vbn} -95 -56 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=xa dir=inout}
L 4 100 -80 120 -80 {}
T {xa} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=xb dir=inout}
L 4 100 -50 120 -50 {}
T {xb} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=na dir=inout}
L 4 100 -20 120 -20 {}
T {na} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=nb dir=inout}
L 4 100 10 120 10 {}
T {nb} 95 4 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=sa dir=inout}
L 4 100 40 120 40 {}
T {sa} 95 34 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=sb dir=inout}
L 4 100 70 120 70 {}
T {sb} 95 64 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=ba dir=inout}
L 4 100 100 120 100 {}
T {ba} 95 94 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=bb dir=inout}
L 4 100 130 120 130 {}
T {bb} 95 124 0 1 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=vss dir=inout}
L 4 -120 130 -100 130 {}
T {vss} -95 124 0 0 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 105 -150 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ga dir=inout}
L 4 -120 -80 -100 -80 {}
T {ga} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=gb dir=inout}
L 4 -120 -50 -100 -50 {}
T {gb} -95 -56 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=xa dir=inout}
L 4 100 -80 120 -80 {}
T {xa} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=xb dir=inout}
L 4 100 -50 120 -50 {}
T {xb} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=sa dir=inout}
L 4 100 -20 120 -20 {}
T {sa} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=sb dir=inout}
L 4 100 10 120 10 {}
T {sb} 95 4 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ba dir=inout}
L 4 100 40 120 40 {}
T {ba} 95 34 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=bb dir=inout}
L 4 100 70 120 70 {}
T {bb} 95 64 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=bridge dir=inout}
L 4 -120 -20 -100 -20 {}
T {bridge} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vbn dir=inout}
L 4 -120 10 -100 10 {}
T {vbn} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=cref dir=inout}
L 4 -120 40 -100 40 {}
T {cref} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=itail dir=inout}
L 4 -120 70 -100 70 {}
T {itail} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vdd dir=inout}
L 4 -120 -110 -100 -110 {}
T {vdd} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vss dir=inout}
L 4 -120 110 -100 110 {}
T {vss} -95 104 0 0 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} 105 -170 0 0 0.2 0.2 {}

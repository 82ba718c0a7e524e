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
L 4 100 -140 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=xa dir=inout}
L 4 -120 -80 -100 -80 {}
T {xa} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=xb dir=inout}
L 4 -120 -50 -100 -50 {}
T {xb} -95 -56 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=clk dir=inout}
L 4 100 -80 120 -80 {}
T {clk} 95 -86 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iclk dir=inout}
L 4 -120 -20 -100 -20 {}
T {iclk} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=vdd dir=inout}
L 4 100 -110 120 -110 {}
T {vdd} 95 -116 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} 105 -170 0 0 0.2 0.2 {}

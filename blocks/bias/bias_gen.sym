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
L 4 100 -120 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
L 4 -120 -80 -100 -80 {}
T {vdd} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vss dir=inout}
L 4 -120 120 -100 120 {}
T {vss} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=itail dir=out}
L 4 100 -80 120 -80 {}
T {itail} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=iclk dir=out}
L 4 100 -50 120 -50 {}
T {iclk} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ireg dir=out}
L 4 100 -20 120 -20 {}
T {ireg} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vbn dir=out}
L 4 100 10 120 10 {}
T {vbn} 95 4 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=cref dir=out}
L 4 100 40 120 40 {}
T {cref} 95 34 0 1 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 105 -150 0 0 0.2 0.2 {}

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
L 4 100 -120 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=xa dir=inout}
L 4 -120 -80 -100 -80 {}
T {xa} -95 -86 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=na dir=inout}
L 4 100 -80 120 -80 {}
T {na} 95 -86 0 1 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=xb dir=inout}
L 4 -120 -50 -100 -50 {}
T {xb} -95 -56 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=nb dir=inout}
L 4 100 -50 120 -50 {}
T {nb} 95 -56 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 105 -150 0 0 0.2 0.2 {}

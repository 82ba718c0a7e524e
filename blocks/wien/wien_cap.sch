v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {network capacitors of both halves} -240 -80 0 0 0.4 0.4 {}
C {caparray_osc.sym} 0 0 0 0 {name=xcapacitors}
N -80 0 -200 0 {lab=xa}
C {iopin.sym} -200 0 0 1 {name=p1 lab=xa}
N -80 20 -120 20 {lab=na}
N -120 20 -200 20 {lab=na}
N -120 20 -120 40 {lab=na}
N -80 40 -120 40 {lab=na}
C {iopin.sym} -200 20 0 1 {name=p2 lab=na}
N -80 60 -200 60 {lab=vss}
C {lab_pin.sym} -200 60 0 0 {name=l1 sig_type=std_logic lab=vss}
N -80 80 -200 80 {lab=xb}
C {iopin.sym} -200 80 0 1 {name=p3 lab=xb}
N -80 100 -120 100 {lab=nb}
N -120 100 -200 100 {lab=nb}
N -120 100 -120 120 {lab=nb}
N -80 120 -120 120 {lab=nb}
C {iopin.sym} -200 100 0 1 {name=p4 lab=nb}
N -80 140 -120 140 {lab=vss}
N -120 140 -200 140 {lab=vss}
N -120 140 -120 160 {lab=vss}
N -80 160 -120 160 {lab=vss}
C {iopin.sym} -200 140 0 1 {name=p5 lab=vss}
T {series arm a, top plates on xa, bottom plates on na} 80 2 0 0 0.25 0.25 {}
T {parallel arm a with its trim units, top plates on na, bottom plates on vss} 80 42 0 0 0.25 0.25 {}
T {series arm b, top plates on xb, bottom plates on nb} 80 82 0 0 0.25 0.25 {}
T {parallel arm b with its trim units, top plates on nb, bottom plates on vss} 80 122 0 0 0.25 0.25 {}
T {substrate, ring and dummies} 80 152 0 0 0.25 0.25 {}

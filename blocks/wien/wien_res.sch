v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {network resistors of both halves} -240 -80 0 0 0.4 0.4 {}
C {resarray_wien.sym} 0 0 0 0 {name=xresistors}
N -80 0 -200 0 {lab=xa}
C {iopin.sym} -200 0 0 1 {name=p1 lab=xa}
N -80 20 -200 20 {lab=vdd}
C {iopin.sym} -200 20 0 1 {name=p2 lab=vdd}
T {drain arm a, xa to vdd} 80 2 0 0 0.25 0.25 {}
N -80 40 -200 40 {lab=na}
C {iopin.sym} -200 40 0 1 {name=p3 lab=na}
N -80 60 -200 60 {lab=vbn}
C {iopin.sym} -200 60 0 1 {name=p4 lab=vbn}
T {parallel arm a, na to vbn} 80 42 0 0 0.25 0.25 {}
N -80 80 -200 80 {lab=xb}
C {iopin.sym} -200 80 0 1 {name=p5 lab=xb}
N -80 100 -200 100 {lab=vdd}
C {lab_pin.sym} -200 100 0 0 {name=l1 sig_type=std_logic lab=vdd}
T {drain arm b, xb to vdd} 80 82 0 0 0.25 0.25 {}
N -80 120 -200 120 {lab=nb}
C {iopin.sym} -200 120 0 1 {name=p6 lab=nb}
N -80 140 -200 140 {lab=vbn}
C {lab_pin.sym} -200 140 0 0 {name=l2 sig_type=std_logic lab=vbn}
T {parallel arm b, nb to vbn} 80 122 0 0 0.25 0.25 {}
N -80 160 -200 160 {lab=sa}
C {iopin.sym} -200 160 0 1 {name=p7 lab=sa}
N -80 180 -200 180 {lab=sb}
C {iopin.sym} -200 180 0 1 {name=p8 lab=sb}
T {degeneration Rs, sa to sb} 80 162 0 0 0.25 0.25 {}
N -80 200 -200 200 {lab=sa}
C {lab_pin.sym} -200 200 0 0 {name=l3 sig_type=std_logic lab=sa}
N -80 220 -200 220 {lab=ba}
C {iopin.sym} -200 220 0 1 {name=p9 lab=ba}
T {bridge segment a, sa to ba} 80 202 0 0 0.25 0.25 {}
N -80 240 -200 240 {lab=sb}
C {lab_pin.sym} -200 240 0 0 {name=l4 sig_type=std_logic lab=sb}
N -80 260 -200 260 {lab=bb}
C {iopin.sym} -200 260 0 1 {name=p10 lab=bb}
T {bridge segment b, sb to bb} 80 242 0 0 0.25 0.25 {}
N -80 280 -200 280 {lab=vss}
C {iopin.sym} -200 280 0 1 {name=p11 lab=vss}
T {substrate, ring and dummies} 80 272 0 0 0.25 0.25 {}
T {The n end of each string runs the length of the array to the port column,
so it takes vdd, vbn, sb and the bridge nodes.} -240 320 0 0 0.25 0.25 {}

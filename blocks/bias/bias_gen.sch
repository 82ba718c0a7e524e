v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -500 0 0 {name=p3 lab=itail1}
C {opin.sym} -400 -470 0 0 {name=p4 lab=itail2}
C {opin.sym} -400 -440 0 0 {name=p5 lab=iclk}
C {opin.sym} -400 -410 0 0 {name=p6 lab=iboost1}
C {opin.sym} -400 -380 0 0 {name=p7 lab=iboost2}
C {opin.sym} -400 -350 0 0 {name=p8 lab=ireg}
C {opin.sym} -400 -320 0 0 {name=p9 lab=vbn}
T {ports} -420 -620 0 0 0.4 0.4 {}
T {source mirror, set bias_source} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -560 0 0 {name=Msource_reference
l=4.0u
w=8.0u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 80 -590 80 -610 {lab=vdd}
C {lab_pin.sym} 80 -610 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 80 -530 80 -510 {lab=pmos_gate}
C {lab_pin.sym} 80 -510 3 0 {name=l2 sig_type=std_logic lab=pmos_gate}
N 40 -560 20 -560 {lab=pmos_gate}
C {lab_pin.sym} 20 -560 0 0 {name=l3 sig_type=std_logic lab=pmos_gate}
N 80 -560 100 -560 {lab=vdd}
C {lab_pin.sym} 100 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -560 0 0 {name=Msource_gate
l=4.0u
w=8.0u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -590 280 -610 {lab=vdd}
C {lab_pin.sym} 280 -610 1 0 {name=l5 sig_type=std_logic lab=vdd}
N 280 -530 280 -510 {lab=nmos_gate}
C {lab_pin.sym} 280 -510 3 0 {name=l6 sig_type=std_logic lab=nmos_gate}
N 240 -560 220 -560 {lab=pmos_gate}
C {lab_pin.sym} 220 -560 0 0 {name=l7 sig_type=std_logic lab=pmos_gate}
N 280 -560 300 -560 {lab=vdd}
C {lab_pin.sym} 300 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -560 0 0 {name=Msource_boost1
l=4.0u
w=8.0u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
N 480 -590 480 -610 {lab=vdd}
C {lab_pin.sym} 480 -610 1 0 {name=l9 sig_type=std_logic lab=vdd}
N 480 -530 480 -510 {lab=iboost1}
C {lab_pin.sym} 480 -510 3 0 {name=l10 sig_type=std_logic lab=iboost1}
N 440 -560 420 -560 {lab=pmos_gate}
C {lab_pin.sym} 420 -560 0 0 {name=l11 sig_type=std_logic lab=pmos_gate}
N 480 -560 500 -560 {lab=vdd}
C {lab_pin.sym} 500 -560 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -560 0 0 {name=Msource_boost2
l=4.0u
w=8.0u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
N 680 -590 680 -610 {lab=vdd}
C {lab_pin.sym} 680 -610 1 0 {name=l13 sig_type=std_logic lab=vdd}
N 680 -530 680 -510 {lab=iboost2}
C {lab_pin.sym} 680 -510 3 0 {name=l14 sig_type=std_logic lab=iboost2}
N 640 -560 620 -560 {lab=pmos_gate}
C {lab_pin.sym} 620 -560 0 0 {name=l15 sig_type=std_logic lab=pmos_gate}
N 680 -560 700 -560 {lab=vdd}
C {lab_pin.sym} 700 -560 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -560 0 0 {name=Msource_regulator
l=4.0u
w=8.0u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
N 880 -590 880 -610 {lab=vdd}
C {lab_pin.sym} 880 -610 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 880 -530 880 -510 {lab=ireg}
C {lab_pin.sym} 880 -510 3 0 {name=l18 sig_type=std_logic lab=ireg}
N 840 -560 820 -560 {lab=pmos_gate}
C {lab_pin.sym} 820 -560 0 0 {name=l19 sig_type=std_logic lab=pmos_gate}
N 880 -560 900 -560 {lab=vdd}
C {lab_pin.sym} 900 -560 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -560 0 0 {name=Msource_replica
l=4.0u
w=8.0u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 1080 -590 1080 -610 {lab=vdd}
C {lab_pin.sym} 1080 -610 1 0 {name=l21 sig_type=std_logic lab=vdd}
N 1080 -530 1080 -510 {lab=vbn}
C {lab_pin.sym} 1080 -510 3 0 {name=l22 sig_type=std_logic lab=vbn}
N 1040 -560 1020 -560 {lab=pmos_gate}
C {lab_pin.sym} 1020 -560 0 0 {name=l23 sig_type=std_logic lab=pmos_gate}
N 1080 -560 1100 -560 {lab=vdd}
C {lab_pin.sym} 1100 -560 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cascode, set bias_cascode} 0 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -240 0 0 {name=Mcascode_reference
l=2.0u
w=10.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 -270 80 -290 {lab=vbn}
C {lab_pin.sym} 80 -290 1 0 {name=l25 sig_type=std_logic lab=vbn}
N 80 -210 80 -190 {lab=multiplier_drain}
C {lab_pin.sym} 80 -190 3 0 {name=l26 sig_type=std_logic lab=multiplier_drain}
N 40 -240 20 -240 {lab=vbn}
C {lab_pin.sym} 20 -240 0 0 {name=l27 sig_type=std_logic lab=vbn}
N 80 -240 100 -240 {lab=vss}
C {lab_pin.sym} 100 -240 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -240 0 0 {name=Mcascode_output
l=2.0u
w=10.0u
ng=1
m=16
model=sg13_hv_nmos
spiceprefix=X
}
N 280 -270 280 -290 {lab=pmos_gate}
C {lab_pin.sym} 280 -290 1 0 {name=l29 sig_type=std_logic lab=pmos_gate}
N 280 -210 280 -190 {lab=multiplier_drain}
C {lab_pin.sym} 280 -190 3 0 {name=l30 sig_type=std_logic lab=multiplier_drain}
N 240 -240 220 -240 {lab=vbn}
C {lab_pin.sym} 220 -240 0 0 {name=l31 sig_type=std_logic lab=vbn}
N 280 -240 300 -240 {lab=vss}
C {lab_pin.sym} 300 -240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {multiplier, set bias_core} 460 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=Mcore_reference
l=2.0u
w=10.0u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
N 540 -270 540 -290 {lab=nmos_gate}
C {lab_pin.sym} 540 -290 1 0 {name=l33 sig_type=std_logic lab=nmos_gate}
N 540 -210 540 -190 {lab=resistor}
C {lab_pin.sym} 540 -190 3 0 {name=l34 sig_type=std_logic lab=resistor}
N 500 -240 480 -240 {lab=nmos_gate}
C {lab_pin.sym} 480 -240 0 0 {name=l35 sig_type=std_logic lab=nmos_gate}
N 540 -240 560 -240 {lab=vss}
C {lab_pin.sym} 560 -240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -240 0 0 {name=Mcore_multiplier
l=2.0u
w=10.0u
ng=1
m=16
model=sg13_hv_nmos
spiceprefix=X
}
N 740 -270 740 -290 {lab=multiplier_drain}
C {lab_pin.sym} 740 -290 1 0 {name=l37 sig_type=std_logic lab=multiplier_drain}
N 740 -210 740 -190 {lab=resistor}
C {lab_pin.sym} 740 -190 3 0 {name=l38 sig_type=std_logic lab=resistor}
N 700 -240 680 -240 {lab=nmos_gate}
C {lab_pin.sym} 680 -240 0 0 {name=l39 sig_type=std_logic lab=nmos_gate}
N 740 -240 760 -240 {lab=vss}
C {lab_pin.sym} 760 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
T {core resistor, resarray bias string 1} 920 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 1000 -240 0 0 {name=Rcore[53:0]
w=0.5e-6
l=50.0e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 -270 1000 -290 {lab=}
C {lab_pin.sym} 1000 -290 1 0 {name=l41 sig_type=std_logic lab=resistor,core[52:0]}
N 1000 -210 1000 -190 {lab=}
C {lab_pin.sym} 1000 -190 3 0 {name=l42 sig_type=std_logic lab=core[52:0],vss}
T {sink mirror, set bias_sink} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 80 0 0 {name=Msink_reference
l=2.0u
w=10.0u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 80 50 80 30 {lab=nmos_gate}
C {lab_pin.sym} 80 30 1 0 {name=l43 sig_type=std_logic lab=nmos_gate}
N 80 110 80 130 {lab=vss}
C {lab_pin.sym} 80 130 3 0 {name=l44 sig_type=std_logic lab=vss}
N 40 80 20 80 {lab=nmos_gate}
C {lab_pin.sym} 20 80 0 0 {name=l45 sig_type=std_logic lab=nmos_gate}
N 80 80 100 80 {lab=vss}
C {lab_pin.sym} 100 80 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 80 0 0 {name=Msink_tail1
l=2.0u
w=10.0u
ng=1
m=40
model=sg13_hv_nmos
spiceprefix=X
}
N 280 50 280 30 {lab=itail1}
C {lab_pin.sym} 280 30 1 0 {name=l47 sig_type=std_logic lab=itail1}
N 280 110 280 130 {lab=vss}
C {lab_pin.sym} 280 130 3 0 {name=l48 sig_type=std_logic lab=vss}
N 240 80 220 80 {lab=nmos_gate}
C {lab_pin.sym} 220 80 0 0 {name=l49 sig_type=std_logic lab=nmos_gate}
N 280 80 300 80 {lab=vss}
C {lab_pin.sym} 300 80 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 80 0 0 {name=Msink_tail2
l=2.0u
w=10.0u
ng=1
m=40
model=sg13_hv_nmos
spiceprefix=X
}
N 480 50 480 30 {lab=itail2}
C {lab_pin.sym} 480 30 1 0 {name=l51 sig_type=std_logic lab=itail2}
N 480 110 480 130 {lab=vss}
C {lab_pin.sym} 480 130 3 0 {name=l52 sig_type=std_logic lab=vss}
N 440 80 420 80 {lab=nmos_gate}
C {lab_pin.sym} 420 80 0 0 {name=l53 sig_type=std_logic lab=nmos_gate}
N 480 80 500 80 {lab=vss}
C {lab_pin.sym} 500 80 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 80 0 0 {name=Msink_clock
l=2.0u
w=10.0u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
N 680 50 680 30 {lab=iclk}
C {lab_pin.sym} 680 30 1 0 {name=l55 sig_type=std_logic lab=iclk}
N 680 110 680 130 {lab=vss}
C {lab_pin.sym} 680 130 3 0 {name=l56 sig_type=std_logic lab=vss}
N 640 80 620 80 {lab=nmos_gate}
C {lab_pin.sym} 620 80 0 0 {name=l57 sig_type=std_logic lab=nmos_gate}
N 680 80 700 80 {lab=vss}
C {lab_pin.sym} 700 80 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 80 0 0 {name=Msink_pulldown
l=2.0u
w=10.0u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 880 50 880 30 {lab=start}
C {lab_pin.sym} 880 30 1 0 {name=l59 sig_type=std_logic lab=start}
N 880 110 880 130 {lab=vss}
C {lab_pin.sym} 880 130 3 0 {name=l60 sig_type=std_logic lab=vss}
N 840 80 820 80 {lab=nmos_gate}
C {lab_pin.sym} 820 80 0 0 {name=l61 sig_type=std_logic lab=nmos_gate}
N 880 80 900 80 {lab=vss}
C {lab_pin.sym} 900 80 0 1 {name=l62 sig_type=std_logic lab=vss}
T {replica of the input device, set bias_replica} 0 240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 380 0 0 {name=Mreplica
l=0.5u
w=0.665u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 80 350 80 330 {lab=vbn}
C {lab_pin.sym} 80 330 1 0 {name=l63 sig_type=std_logic lab=vbn}
N 80 410 80 430 {lab=replica_source}
C {lab_pin.sym} 80 430 3 0 {name=l64 sig_type=std_logic lab=replica_source}
N 40 380 20 380 {lab=vbn}
C {lab_pin.sym} 20 380 0 0 {name=l65 sig_type=std_logic lab=vbn}
N 80 380 100 380 {lab=vss}
C {lab_pin.sym} 100 380 0 1 {name=l66 sig_type=std_logic lab=vss}
T {replica resistor, resarray bias string 2} 260 240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 320 380 0 0 {name=Rreplica[12:0]
w=0.5e-6
l=50.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 320 350 320 330 {lab=}
C {lab_pin.sym} 320 330 1 0 {name=l67 sig_type=std_logic lab=replica_source,replica[11:0]}
N 320 410 320 430 {lab=}
C {lab_pin.sym} 320 430 3 0 {name=l68 sig_type=std_logic lab=replica[11:0],vss}
T {start-up, sets bias_start and bias_kick} 560 240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 380 0 0 {name=Mstart_reference
l=1.0u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 640 350 640 330 {lab=start}
C {lab_pin.sym} 640 330 1 0 {name=l69 sig_type=std_logic lab=start}
N 640 410 640 430 {lab=vss}
C {lab_pin.sym} 640 430 3 0 {name=l70 sig_type=std_logic lab=vss}
N 600 380 580 380 {lab=start}
C {lab_pin.sym} 580 380 0 0 {name=l71 sig_type=std_logic lab=start}
N 640 380 660 380 {lab=vss}
C {lab_pin.sym} 660 380 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 380 0 0 {name=Mstart_injector
l=1.0u
w=1.0u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
N 840 350 840 330 {lab=pmos_gate}
C {lab_pin.sym} 840 330 1 0 {name=l73 sig_type=std_logic lab=pmos_gate}
N 840 410 840 430 {lab=vss}
C {lab_pin.sym} 840 430 3 0 {name=l74 sig_type=std_logic lab=vss}
N 800 380 780 380 {lab=start}
C {lab_pin.sym} 780 380 0 0 {name=l75 sig_type=std_logic lab=start}
N 840 380 860 380 {lab=vss}
C {lab_pin.sym} 860 380 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 380 0 0 {name=Mkick
l=10.0u
w=10.0u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 1040 350 1040 330 {lab=start}
C {lab_pin.sym} 1040 330 1 0 {name=l77 sig_type=std_logic lab=start}
N 1040 410 1040 430 {lab=start}
C {lab_pin.sym} 1040 430 3 0 {name=l78 sig_type=std_logic lab=start}
N 1000 380 980 380 {lab=start}
C {lab_pin.sym} 980 380 0 0 {name=l79 sig_type=std_logic lab=start}
N 1040 380 1060 380 {lab=vdd}
C {lab_pin.sym} 1060 380 0 1 {name=l80 sig_type=std_logic lab=vdd}

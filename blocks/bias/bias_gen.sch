v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -500 0 0 {name=p3 lab=itail}
C {opin.sym} -400 -470 0 0 {name=p4 lab=iclk}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ireg}
C {opin.sym} -400 -410 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -380 0 0 {name=p7 lab=cref}
T {ports} -420 -620 0 0 0.4 0.4 {}
T {source mirror} 80 -720 0 0 0.4 0.4 {}
C {mirror_bias_source.sym} 200 -640 0 0 {name=xsource}
N 120 -640 100 -640 {lab=pmos_gate}
C {lab_pin.sym} 100 -640 0 0 {name=l1 sig_type=std_logic lab=pmos_gate}
N 280 -640 300 -640 {lab=nmos_gate}
C {lab_pin.sym} 300 -640 0 1 {name=l2 sig_type=std_logic lab=nmos_gate}
N 280 -620 300 -620 {lab=itail}
C {lab_pin.sym} 300 -620 0 1 {name=l3 sig_type=std_logic lab=itail}
N 280 -600 300 -600 {lab=ireg}
C {lab_pin.sym} 300 -600 0 1 {name=l4 sig_type=std_logic lab=ireg}
N 280 -580 300 -580 {lab=cref}
C {lab_pin.sym} 300 -580 0 1 {name=l5 sig_type=std_logic lab=cref}
N 120 -620 100 -620 {lab=vdd}
C {lab_pin.sym} 100 -620 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 120 -600 100 -600 {lab=vdd}
C {lab_pin.sym} 100 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {multiplier, cascode and resistors} 80 -440 0 0 0.4 0.4 {}
C {mirror_bias_cascode.sym} 200 -360 0 0 {name=xcascode}
N 120 -360 100 -360 {lab=vbn}
C {lab_pin.sym} 100 -360 0 0 {name=l9 sig_type=std_logic lab=vbn}
N 280 -360 300 -360 {lab=pmos_gate}
C {lab_pin.sym} 300 -360 0 1 {name=l10 sig_type=std_logic lab=pmos_gate}
N 120 -340 100 -340 {lab=multiplier_drain}
C {lab_pin.sym} 100 -340 0 0 {name=l11 sig_type=std_logic lab=multiplier_drain}
N 120 -320 100 -320 {lab=vss}
C {lab_pin.sym} 100 -320 0 0 {name=l12 sig_type=std_logic lab=vss}
C {mirror_bias_core.sym} 560 -360 0 0 {name=xcore}
N 480 -360 460 -360 {lab=nmos_gate}
C {lab_pin.sym} 460 -360 0 0 {name=l13 sig_type=std_logic lab=nmos_gate}
N 640 -360 660 -360 {lab=multiplier_drain}
C {lab_pin.sym} 660 -360 0 1 {name=l14 sig_type=std_logic lab=multiplier_drain}
N 480 -340 460 -340 {lab=resistor}
C {lab_pin.sym} 460 -340 0 0 {name=l15 sig_type=std_logic lab=resistor}
N 480 -320 460 -320 {lab=vss}
C {lab_pin.sym} 460 -320 0 0 {name=l16 sig_type=std_logic lab=vss}
C {resarray_bias.sym} 920 -360 0 0 {name=xresistor}
N 840 -360 820 -360 {lab=resistor}
C {lab_pin.sym} 820 -360 0 0 {name=l17 sig_type=std_logic lab=resistor}
N 840 -340 820 -340 {lab=vss}
C {lab_pin.sym} 820 -340 0 0 {name=l18 sig_type=std_logic lab=vss}
N 840 -320 820 -320 {lab=replica_source}
C {lab_pin.sym} 820 -320 0 0 {name=l19 sig_type=std_logic lab=replica_source}
N 840 -300 820 -300 {lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l20 sig_type=std_logic lab=vss}
N 840 -280 820 -280 {lab=cref}
C {lab_pin.sym} 820 -280 0 0 {name=l21 sig_type=std_logic lab=cref}
N 840 -260 820 -260 {lab=vbn}
C {lab_pin.sym} 820 -260 0 0 {name=l6 sig_type=std_logic lab=vbn}
N 840 -240 820 -240 {lab=vss}
C {lab_pin.sym} 820 -240 0 0 {name=l23 sig_type=std_logic lab=vss}
T {sink mirror and replica of the input device} 80 -160 0 0 0.4 0.4 {}
C {mirror_bias_sink.sym} 200 -80 0 0 {name=xsink}
N 120 -80 100 -80 {lab=nmos_gate}
C {lab_pin.sym} 100 -80 0 0 {name=l22 sig_type=std_logic lab=nmos_gate}
N 280 -80 300 -80 {lab=iclk}
C {lab_pin.sym} 300 -80 0 1 {name=l24 sig_type=std_logic lab=iclk}
N 280 -60 300 -60 {lab=start}
C {lab_pin.sym} 300 -60 0 1 {name=l25 sig_type=std_logic lab=start}
N 120 -60 100 -60 {lab=vss}
C {lab_pin.sym} 100 -60 0 0 {name=l27 sig_type=std_logic lab=vss}
N 120 -40 100 -40 {lab=vss}
C {lab_pin.sym} 100 -40 0 0 {name=l28 sig_type=std_logic lab=vss}
C {mirror_bias_replica.sym} 560 -80 0 0 {name=xreplica}
N 480 -80 460 -80 {lab=vbn}
C {lab_pin.sym} 460 -80 0 0 {name=l29 sig_type=std_logic lab=vbn}
N 640 -80 660 -80 {lab=vbn}
C {lab_pin.sym} 660 -80 0 1 {name=l30 sig_type=std_logic lab=vbn}
N 480 -60 460 -60 {lab=replica_source}
C {lab_pin.sym} 460 -60 0 0 {name=l31 sig_type=std_logic lab=replica_source}
N 480 -40 460 -40 {lab=vss}
C {lab_pin.sym} 460 -40 0 0 {name=l32 sig_type=std_logic lab=vss}
T {start-up} 80 120 0 0 0.4 0.4 {}
C {mirror_bias_start.sym} 200 200 0 0 {name=xstart}
N 120 200 100 200 {lab=start}
C {lab_pin.sym} 100 200 0 0 {name=l33 sig_type=std_logic lab=start}
N 280 200 300 200 {lab=pmos_gate}
C {lab_pin.sym} 300 200 0 1 {name=l34 sig_type=std_logic lab=pmos_gate}
N 120 220 100 220 {lab=vss}
C {lab_pin.sym} 100 220 0 0 {name=l35 sig_type=std_logic lab=vss}
N 120 240 100 240 {lab=vss}
C {lab_pin.sym} 100 240 0 0 {name=l36 sig_type=std_logic lab=vss}
C {mirror_bias_kick.sym} 560 200 0 0 {name=xkick}
N 480 200 460 200 {lab=start}
C {lab_pin.sym} 460 200 0 0 {name=l37 sig_type=std_logic lab=start}
N 640 200 660 200 {lab=start}
C {lab_pin.sym} 660 200 0 1 {name=l38 sig_type=std_logic lab=start}
N 480 220 460 220 {lab=start}
C {lab_pin.sym} 460 220 0 0 {name=l39 sig_type=std_logic lab=start}
N 480 240 460 240 {lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {DC start-up path} 80 320 0 0 0.4 0.4 {}
C {mirror_bias_drop.sym} 200 400 0 0 {name=xdrop}
N 120 400 100 400 {lab=drop}
C {lab_pin.sym} 100 400 0 0 {name=l41 sig_type=std_logic lab=drop}
N 280 400 300 400 {lab=drop}
C {lab_pin.sym} 300 400 0 1 {name=l42 sig_type=std_logic lab=drop}
N 120 420 100 420 {lab=vdd}
C {lab_pin.sym} 100 420 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 120 440 100 440 {lab=vdd}
C {lab_pin.sym} 100 440 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {diffpair_bias_pull.sym} 560 400 0 0 {name=xpull}
N 640 400 660 400 {lab=pull_mid}
C {lab_pin.sym} 660 400 0 1 {name=l45 sig_type=std_logic lab=pull_mid}
N 480 400 460 400 {lab=cref}
C {lab_pin.sym} 460 400 0 0 {name=l46 sig_type=std_logic lab=cref}
N 480 420 460 420 {lab=drop}
C {lab_pin.sym} 460 420 0 0 {name=l47 sig_type=std_logic lab=drop}
N 640 420 660 420 {lab=start}
C {lab_pin.sym} 660 420 0 1 {name=l48 sig_type=std_logic lab=start}
N 480 440 460 440 {lab=cref}
C {lab_pin.sym} 460 440 0 0 {name=l49 sig_type=std_logic lab=cref}
N 480 460 460 460 {lab=pull_mid}
C {lab_pin.sym} 460 460 0 0 {name=l50 sig_type=std_logic lab=pull_mid}
N 480 480 460 480 {lab=vdd}
C {lab_pin.sym} 460 480 0 0 {name=l51 sig_type=std_logic lab=vdd}

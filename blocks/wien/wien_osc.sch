v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transconductor} -80 -180 0 0 0.4 0.4 {}
C {wien_amp.sym} 0 0 0 0 {name=xamp}
T {network arms, drawn mirrored} 500 -180 0 0 0.4 0.4 {}
C {wien_res.sym} 600 0 0 1 {name=xres}
T {network capacitors} 220 150 0 0 0.4 0.4 {}
C {wien_cap.sym} 300 300 0 0 {name=xcap}
T {amplitude regulator} -700 -480 0 0 0.4 0.4 {}
C {wien_reg.sym} -600 -300 0 0 {name=xreg}
T {clock buffer} 820 -530 0 0 0.4 0.4 {}
C {wien_buf.sym} 900 -350 0 0 {name=xbuf}
T {bias} -640 0 0 0 0.4 0.4 {}
C {bias_gen.sym} -600 150 0 0 {name=xbias}
T {each gate n crosses back to the other half} -220 450 0 0 0.3 0.3 {}
N 120 -80 480 -80 {lab=outp}
N 160 -80 160 220 {lab=outp}
N 160 220 180 220 {lab=outp}
C {lab_wire.sym} 300 -80 0 0 {name=n1 sig_type=std_logic lab=outp}
N 120 -50 480 -50 {lab=outn}
N 200 -50 200 250 {lab=outn}
N 200 250 180 250 {lab=outn}
C {lab_wire.sym} 300 -50 0 0 {name=n2 sig_type=std_logic lab=outn}
N 420 220 460 220 {lab=na}
N 460 -20 460 220 {lab=na}
N 460 -20 480 -20 {lab=na}
N 460 220 460 430 {lab=na}
N 460 430 -230 430 {lab=na}
N -230 430 -230 -50 {lab=na}
N -230 -50 -120 -50 {lab=na}
C {lab_wire.sym} 0 430 0 0 {name=n3 sig_type=std_logic lab=na}
N 420 250 470 250 {lab=nb}
N 470 10 470 250 {lab=nb}
N 470 10 480 10 {lab=nb}
N 470 250 470 400 {lab=nb}
N 470 400 -200 400 {lab=nb}
N -200 400 -200 -80 {lab=nb}
N -200 -80 -120 -80 {lab=nb}
C {lab_wire.sym} 0 400 0 0 {name=n4 sig_type=std_logic lab=nb}
N -480 -380 -300 -380 {lab=bridge}
N -300 -380 -300 -20 {lab=bridge}
N -300 -20 -120 -20 {lab=bridge}
C {lab_wire.sym} -300 -200 3 0 {name=n5 sig_type=std_logic lab=bridge}
N -480 -350 -440 -350 {lab=integrator}
C {lab_pin.sym} -440 -350 0 1 {name=l1 sig_type=std_logic lab=integrator}
N -120 -110 -160 -110 {lab=vdd}
C {lab_pin.sym} -160 -110 0 0 {name=l2 sig_type=std_logic lab=vdd}
N -120 110 -160 110 {lab=vss}
C {lab_pin.sym} -160 110 0 0 {name=l3 sig_type=std_logic lab=vss}
N -120 10 -160 10 {lab=vbn}
C {lab_pin.sym} -160 10 0 0 {name=l4 sig_type=std_logic lab=vbn}
N -120 40 -160 40 {lab=cref}
C {lab_pin.sym} -160 40 0 0 {name=l5 sig_type=std_logic lab=cref}
N -120 70 -160 70 {lab=itail}
C {lab_pin.sym} -160 70 0 0 {name=l6 sig_type=std_logic lab=itail}
N 120 -20 140 -20 {lab=sa}
C {lab_pin.sym} 140 -20 0 1 {name=l7 sig_type=std_logic lab=sa}
N 120 10 140 10 {lab=sb}
C {lab_pin.sym} 140 10 0 1 {name=l8 sig_type=std_logic lab=sb}
N 120 40 140 40 {lab=ba}
C {lab_pin.sym} 140 40 0 1 {name=l9 sig_type=std_logic lab=ba}
N 120 70 140 70 {lab=bb}
C {lab_pin.sym} 140 70 0 1 {name=l10 sig_type=std_logic lab=bb}
N 480 40 440 40 {lab=sa}
C {lab_pin.sym} 440 40 0 0 {name=l11 sig_type=std_logic lab=sa}
N 480 70 440 70 {lab=sb}
C {lab_pin.sym} 440 70 0 0 {name=l12 sig_type=std_logic lab=sb}
N 480 100 440 100 {lab=ba}
C {lab_pin.sym} 440 100 0 0 {name=l13 sig_type=std_logic lab=ba}
N 480 130 440 130 {lab=bb}
C {lab_pin.sym} 440 130 0 0 {name=l14 sig_type=std_logic lab=bb}
N 720 -80 760 -80 {lab=vdd}
C {lab_pin.sym} 760 -80 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 720 -50 760 -50 {lab=vbn}
C {lab_pin.sym} 760 -50 0 1 {name=l16 sig_type=std_logic lab=vbn}
N 720 130 760 130 {lab=vss}
C {lab_pin.sym} 760 130 0 1 {name=l17 sig_type=std_logic lab=vss}
N 180 320 140 320 {lab=vss}
C {lab_pin.sym} 140 320 0 0 {name=l18 sig_type=std_logic lab=vss}
N -720 70 -760 70 {lab=vdd}
C {iopin.sym} -760 70 0 1 {name=p1 lab=vdd}
N -720 270 -760 270 {lab=vss}
C {iopin.sym} -760 270 0 1 {name=p2 lab=vss}
N -480 70 -440 70 {lab=itail}
C {lab_pin.sym} -440 70 0 1 {name=l19 sig_type=std_logic lab=itail}
N -480 100 -440 100 {lab=iclk}
C {lab_pin.sym} -440 100 0 1 {name=l20 sig_type=std_logic lab=iclk}
N -480 130 -440 130 {lab=ireg}
C {lab_pin.sym} -440 130 0 1 {name=l21 sig_type=std_logic lab=ireg}
N -480 160 -440 160 {lab=vbn}
C {lab_pin.sym} -440 160 0 1 {name=l22 sig_type=std_logic lab=vbn}
N -480 190 -440 190 {lab=cref}
C {lab_pin.sym} -440 190 0 1 {name=l23 sig_type=std_logic lab=cref}
N -720 -380 -760 -380 {lab=outp}
C {iopin.sym} -760 -380 0 1 {name=p3 lab=outp}
N -720 -350 -760 -350 {lab=outn}
C {iopin.sym} -760 -350 0 1 {name=p4 lab=outn}
N -720 -320 -760 -320 {lab=itail}
C {lab_pin.sym} -760 -320 0 0 {name=l24 sig_type=std_logic lab=itail}
N -720 -280 -760 -280 {lab=vss}
C {lab_pin.sym} -760 -280 0 0 {name=l25 sig_type=std_logic lab=vss}
N -480 -410 -440 -410 {lab=vdd}
C {lab_pin.sym} -440 -410 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 780 -430 740 -430 {lab=outp}
C {lab_pin.sym} 740 -430 0 0 {name=l27 sig_type=std_logic lab=outp}
N 780 -400 740 -400 {lab=outn}
C {lab_pin.sym} 740 -400 0 0 {name=l28 sig_type=std_logic lab=outn}
N 780 -370 740 -370 {lab=iclk}
C {lab_pin.sym} 740 -370 0 0 {name=l29 sig_type=std_logic lab=iclk}
N 780 -330 740 -330 {lab=vss}
C {lab_pin.sym} 740 -330 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1020 -430 1060 -430 {lab=clk}
C {iopin.sym} 1060 -430 0 0 {name=p5 lab=clk}
N 1020 -460 1060 -460 {lab=vdd}
C {lab_pin.sym} 1060 -460 0 1 {name=l31 sig_type=std_logic lab=vdd}

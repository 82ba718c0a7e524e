v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half a} -380 -1240 0 0 0.4 0.4 {}
T {half b} 260 -1240 0 0 0.4 0.4 {}
T {upper cascodes} -60 -1110 0 0 0.3 0.3 {}
C {diffpair_wien_cascode_high.sym} 0 -1000 0 0 {name=xcascode_high}
N 80 -1000 100 -1000 {lab=xa}
N 100 -1000 100 -1060 {lab=xa}
N 100 -1060 -320 -1060 {lab=xa}
N -320 -1060 -320 -1160 {lab=xa}
C {iopin.sym} -320 -1160 3 0 {name=p1 lab=xa}
N 80 -980 320 -980 {lab=xb}
N 320 -980 320 -1160 {lab=xb}
C {iopin.sym} 320 -1160 3 0 {name=p2 lab=xb}
N -80 -980 -320 -980 {lab=ca}
N -320 -980 -320 -780 {lab=ca}
C {lab_wire.sym} -320 -980 0 0 {name=n1 sig_type=std_logic lab=ca}
N -320 -780 -320 -560 {lab=ca}
N -80 -940 -160 -940 {lab=cb}
N -160 -940 -160 -870 {lab=cb}
N -160 -870 320 -870 {lab=cb}
N 320 -870 320 -800 {lab=cb}
C {lab_wire.sym} 320 -870 0 0 {name=n2 sig_type=std_logic lab=cb}
N 320 -800 320 -480 {lab=cb}
N -80 -920 -100 -920 {lab=vss}
C {lab_pin.sym} -100 -920 0 0 {name=l1 sig_type=std_logic lab=vss}
T {lower cascodes} -60 -610 0 0 0.3 0.3 {}
C {diffpair_wien_cascode_low.sym} 0 -500 0 0 {name=xcascode_low}
N 80 -500 100 -500 {lab=ca}
N 100 -500 100 -560 {lab=ca}
N 100 -560 -320 -560 {lab=ca}
N 80 -480 320 -480 {lab=cb}
N -80 -480 -320 -480 {lab=da}
N -320 -480 -320 -280 {lab=da}
C {lab_wire.sym} -320 -480 0 0 {name=n3 sig_type=std_logic lab=da}
N -320 -280 -320 -60 {lab=da}
N -80 -440 -160 -440 {lab=db}
N -160 -440 -160 -370 {lab=db}
N -160 -370 320 -370 {lab=db}
N 320 -370 320 -300 {lab=db}
C {lab_wire.sym} 320 -370 0 0 {name=n4 sig_type=std_logic lab=db}
N 320 -300 320 20 {lab=db}
N -80 -420 -100 -420 {lab=vss}
C {lab_pin.sym} -100 -420 0 0 {name=l2 sig_type=std_logic lab=vss}
T {input pair} -60 -110 0 0 0.3 0.3 {}
C {diffpair_osc.sym} 0 0 0 0 {name=xinput}
N 80 0 100 0 {lab=da}
N 100 0 100 -60 {lab=da}
N 100 -60 -320 -60 {lab=da}
N 80 20 320 20 {lab=db}
N -80 0 -440 0 {lab=ga}
C {iopin.sym} -440 0 0 1 {name=p3 lab=ga}
N -80 20 -320 20 {lab=sa}
N -320 20 -320 250 {lab=sa}
N -320 250 -320 440 {lab=sa}
N -320 250 -440 250 {lab=sa}
C {iopin.sym} -440 250 0 1 {name=p4 lab=sa}
N -80 40 -180 40 {lab=gb}
N -180 40 -180 160 {lab=gb}
N -180 160 200 160 {lab=gb}
C {iopin.sym} 200 160 0 0 {name=p5 lab=gb}
N -80 60 -160 60 {lab=sb}
N -160 60 -160 130 {lab=sb}
N -160 130 320 130 {lab=sb}
N 320 130 320 250 {lab=sb}
N 320 250 320 520 {lab=sb}
N 320 250 440 250 {lab=sb}
C {iopin.sym} 440 250 0 0 {name=p6 lab=sb}
N -80 80 -100 80 {lab=vss}
C {lab_pin.sym} -100 80 0 0 {name=l3 sig_type=std_logic lab=vss}
T {tail sinks} -60 390 0 0 0.3 0.3 {}
C {mirror_wien_tail.sym} 0 500 0 0 {name=xtail}
N 80 500 100 500 {lab=sa}
N 100 500 100 440 {lab=sa}
N 100 440 -320 440 {lab=sa}
N 80 520 320 520 {lab=sb}
N -80 520 -120 520 {lab=vss}
N -120 520 -120 540 {lab=vss}
N -80 540 -120 540 {lab=vss}
N -120 540 -120 620 {lab=vss}
C {iopin.sym} -120 620 1 0 {name=p7 lab=vss}
T {booster tails} -660 390 0 0 0.3 0.3 {}
C {mirror_wien_boost_tail.sym} -600 500 0 1 {name=xboost_tail}
N -520 500 -300 500 {lab=itail}
N -300 500 -80 500 {lab=itail}
N -300 500 -300 620 {lab=itail}
C {iopin.sym} -300 620 1 0 {name=p8 lab=itail}
N -520 520 -480 520 {lab=vss}
N -480 520 -480 540 {lab=vss}
N -520 540 -480 540 {lab=vss}
N -480 540 -480 600 {lab=vss}
C {lab_pin.sym} -480 600 1 0 {name=l4 sig_type=std_logic lab=vss}
N -680 500 -1020 500 {lab=t1}
N -1020 500 -1020 -460 {lab=t1}
C {lab_wire.sym} -1020 500 0 0 {name=n5 sig_type=std_logic lab=t1}
N -680 520 -1380 520 {lab=t2}
N -1380 520 -1380 -960 {lab=t2}
N -1380 -960 -1260 -960 {lab=t2}
C {lab_wire.sym} -1380 520 0 0 {name=n6 sig_type=std_logic lab=t2}
T {upper booster} -1000 -1280 0 0 0.3 0.3 {}
C {diffpair_wien_boost_pair.sym} -760 -1000 0 0 {name=xbooster_high}
N -680 -1000 -620 -1000 {lab=g2a}
N -620 -1000 -520 -1000 {lab=g2a}
N -520 -1000 -80 -1000 {lab=g2a}
C {lab_wire.sym} -520 -1000 0 0 {name=n7 sig_type=std_logic lab=g2a}
N -680 -980 -650 -980 {lab=g2b}
N -650 -980 -590 -980 {lab=g2b}
N -590 -980 -590 -960 {lab=g2b}
N -590 -960 -460 -960 {lab=g2b}
N -460 -960 -80 -960 {lab=g2b}
C {lab_wire.sym} -590 -960 0 0 {name=n8 sig_type=std_logic lab=g2b}
N -840 -1000 -900 -1000 {lab=ca}
N -900 -1000 -900 -780 {lab=ca}
N -900 -780 -320 -780 {lab=ca}
N -840 -980 -880 -980 {lab=cb}
N -880 -980 -880 -800 {lab=cb}
N -880 -800 320 -800 {lab=cb}
N -840 -940 -860 -940 {lab=vss}
N -860 -940 -860 -900 {lab=vss}
C {lab_pin.sym} -860 -900 1 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -520 -1030 2 1 {name=xcap_g2a lvs_format="@name @pinlist @model w=@w l=@l" w=2.6u l=2.6u model=cap_cmim}
N -520 -1060 -520 -1110 {lab=vss}
C {lab_pin.sym} -520 -1110 3 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -460 -930 0 0 {name=xcap_g2b lvs_format="@name @pinlist @model w=@w l=@l" w=2.6u l=2.6u model=cap_cmim}
N -460 -900 -460 -860 {lab=vss}
C {lab_pin.sym} -460 -860 1 0 {name=l7 sig_type=std_logic lab=vss}
C {mirror_wien_boost_load_high.sym} -760 -1180 0 0 {name=xload_high}
N -680 -1180 -620 -1180 {lab=g2a}
N -620 -1180 -620 -1000 {lab=g2a}
N -680 -1160 -650 -1160 {lab=g2b}
N -650 -1160 -650 -980 {lab=g2b}
N -840 -1160 -860 -1160 {lab=vdd}
N -840 -1140 -860 -1140 {lab=vdd}
C {iopin.sym} -860 -1160 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} -860 -1140 0 0 {name=l8 sig_type=std_logic lab=vdd}
N -840 -1180 -1020 -1180 {lab=p2}
C {lab_wire.sym} -1020 -1180 0 0 {name=n9 sig_type=std_logic lab=p2}
N -1020 -960 -840 -960 {lab=t2}
N -1020 -1180 -1020 -1100 {lab=p2}
N -1020 -1100 -1020 -1020 {lab=p2}
C {sg13g2_pr/sg13_hv_nmos.sym} -1040 -990 0 0 {name=xcommon_high_1 lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=2u l=1u ng=1 model=sg13_hv_nmos}
C {sg13g2_pr/sg13_hv_nmos.sym} -1240 -990 0 1 {name=xcommon_high_2 lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=2u l=1u ng=1 model=sg13_hv_nmos}
N -1220 -990 -1140 -990 {lab=cref}
N -1140 -990 -1060 -990 {lab=cref}
N -1140 -990 -1140 -1040 {lab=cref}
C {iopin.sym} -1140 -1040 3 0 {name=p10 lab=cref}
N -1260 -1020 -1260 -1100 {lab=p2}
N -1260 -1100 -1020 -1100 {lab=p2}
N -1260 -960 -1020 -960 {lab=t2}
N -1020 -990 -980 -990 {lab=vss}
C {lab_pin.sym} -980 -990 0 1 {name=l9 sig_type=std_logic lab=vss}
N -1260 -990 -1300 -990 {lab=vss}
C {lab_pin.sym} -1300 -990 0 0 {name=l10 sig_type=std_logic lab=vss}
T {lower booster} -1000 -780 0 0 0.3 0.3 {}
C {diffpair_wien_boost_pair.sym} -760 -500 0 0 {name=xbooster_low}
N -680 -500 -620 -500 {lab=g1a}
N -620 -500 -520 -500 {lab=g1a}
N -520 -500 -80 -500 {lab=g1a}
C {lab_wire.sym} -520 -500 0 0 {name=n10 sig_type=std_logic lab=g1a}
N -680 -480 -650 -480 {lab=g1b}
N -650 -480 -590 -480 {lab=g1b}
N -590 -480 -590 -460 {lab=g1b}
N -590 -460 -460 -460 {lab=g1b}
N -460 -460 -80 -460 {lab=g1b}
C {lab_wire.sym} -590 -460 0 0 {name=n11 sig_type=std_logic lab=g1b}
N -840 -500 -900 -500 {lab=da}
N -900 -500 -900 -280 {lab=da}
N -900 -280 -320 -280 {lab=da}
N -840 -480 -880 -480 {lab=db}
N -880 -480 -880 -300 {lab=db}
N -880 -300 320 -300 {lab=db}
N -840 -440 -860 -440 {lab=vss}
N -860 -440 -860 -400 {lab=vss}
C {lab_pin.sym} -860 -400 1 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -520 -530 2 1 {name=xcap_g1a lvs_format="@name @pinlist @model w=@w l=@l" w=2.6u l=2.6u model=cap_cmim}
N -520 -560 -520 -610 {lab=vss}
C {lab_pin.sym} -520 -610 3 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -460 -430 0 0 {name=xcap_g1b lvs_format="@name @pinlist @model w=@w l=@l" w=2.6u l=2.6u model=cap_cmim}
N -460 -400 -460 -360 {lab=vss}
C {lab_pin.sym} -460 -360 1 0 {name=l13 sig_type=std_logic lab=vss}
C {mirror_wien_boost_load_low.sym} -760 -680 0 0 {name=xload_low}
N -680 -680 -620 -680 {lab=g1a}
N -620 -680 -620 -500 {lab=g1a}
N -680 -660 -650 -660 {lab=g1b}
N -650 -660 -650 -480 {lab=g1b}
N -840 -660 -860 -660 {lab=vdd}
N -840 -640 -860 -640 {lab=vdd}
C {lab_pin.sym} -860 -660 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -860 -640 0 0 {name=l15 sig_type=std_logic lab=vdd}
N -840 -680 -1020 -680 {lab=p1}
C {lab_wire.sym} -1020 -680 0 0 {name=n12 sig_type=std_logic lab=p1}
N -1020 -460 -840 -460 {lab=t1}
N -1020 -680 -1020 -600 {lab=p1}
N -1020 -600 -1020 -520 {lab=p1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1040 -490 0 0 {name=xcommon_low lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=4u ng=1 model=sg13_hv_nmos}
N -1060 -490 -1120 -490 {lab=vbn}
C {iopin.sym} -1120 -490 0 1 {name=p11 lab=vbn}
N -1020 -490 -980 -490 {lab=vss}
C {lab_pin.sym} -980 -490 0 1 {name=l16 sig_type=std_logic lab=vss}
T {bridge switch} 600 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=xswitch lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=4u l=0.5u ng=1 model=sg13_hv_nmos}
N 700 70 700 20 {lab=ba}
C {iopin.sym} 700 20 3 0 {name=p12 lab=ba}
N 700 130 700 180 {lab=bb}
C {iopin.sym} 700 180 1 0 {name=p13 lab=bb}
N 660 100 600 100 {lab=bridge}
C {iopin.sym} 600 100 0 1 {name=p14 lab=bridge}
N 700 100 820 100 {lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l17 sig_type=std_logic lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by blocks/wien/stubs.py from its device table} 0 -200 0 0 0.3 0.3 {}
T {input pair and loads} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=xinput_a lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=0.5u ng=1 model=sg13_hv_nmos}
N 20 -30 60 -30 {lab=pa}
C {lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=pa}
N -20 0 -60 0 {lab=xa}
C {iopin.sym} -60 0 0 1 {name=p2 lab=xa}
N 20 30 60 30 {lab=iclk}
C {iopin.sym} 60 30 0 0 {name=p3 lab=iclk}
N 20 0 60 0 {lab=vss}
C {iopin.sym} 60 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=xinput_b lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=0.5u ng=1 model=sg13_hv_nmos}
N 20 130 60 130 {lab=pb}
C {lab_pin.sym} 60 130 0 1 {name=l5 sig_type=std_logic lab=pb}
N -20 160 -60 160 {lab=xb}
C {iopin.sym} -60 160 0 1 {name=p6 lab=xb}
N 20 190 60 190 {lab=iclk}
C {lab_pin.sym} 60 190 0 1 {name=l7 sig_type=std_logic lab=iclk}
N 20 160 60 160 {lab=vss}
C {lab_pin.sym} 60 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=xload_a lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=1u ng=1 model=sg13_hv_pmos}
N 20 350 60 350 {lab=pa}
C {lab_pin.sym} 60 350 0 1 {name=l9 sig_type=std_logic lab=pa}
N -20 320 -60 320 {lab=pa}
C {lab_pin.sym} -60 320 0 0 {name=l10 sig_type=std_logic lab=pa}
N 20 290 60 290 {lab=vdd}
C {iopin.sym} 60 290 0 0 {name=p11 lab=vdd}
N 20 320 60 320 {lab=vdd}
C {lab_pin.sym} 60 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=xload_b lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=1u ng=1 model=sg13_hv_pmos}
N 20 510 60 510 {lab=pb}
C {lab_pin.sym} 60 510 0 1 {name=l13 sig_type=std_logic lab=pb}
N -20 480 -60 480 {lab=pb}
C {lab_pin.sym} -60 480 0 0 {name=l14 sig_type=std_logic lab=pb}
N 20 450 60 450 {lab=vdd}
C {lab_pin.sym} 60 450 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 20 480 60 480 {lab=vdd}
C {lab_pin.sym} 60 480 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {output mirrors} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=xsource lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=1u ng=1 model=sg13_hv_pmos}
N 280 30 320 30 {lab=o}
C {lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=o}
N 240 0 200 0 {lab=pb}
C {lab_pin.sym} 200 0 0 0 {name=l18 sig_type=std_logic lab=pb}
N 280 -30 320 -30 {lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 280 0 320 0 {lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 160 0 0 {name=xturn lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=1u ng=1 model=sg13_hv_pmos}
N 280 190 320 190 {lab=nd}
C {lab_pin.sym} 320 190 0 1 {name=l21 sig_type=std_logic lab=nd}
N 240 160 200 160 {lab=pa}
C {lab_pin.sym} 200 160 0 0 {name=l22 sig_type=std_logic lab=pa}
N 280 130 320 130 {lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 280 160 320 160 {lab=vdd}
C {lab_pin.sym} 320 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 320 0 0 {name=xturn_diode lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.5u l=1u ng=1 model=sg13_hv_nmos}
N 280 290 320 290 {lab=nd}
C {lab_pin.sym} 320 290 0 1 {name=l25 sig_type=std_logic lab=nd}
N 240 320 200 320 {lab=nd}
C {lab_pin.sym} 200 320 0 0 {name=l26 sig_type=std_logic lab=nd}
N 280 350 320 350 {lab=vss}
C {lab_pin.sym} 320 350 0 1 {name=l27 sig_type=std_logic lab=vss}
N 280 320 320 320 {lab=vss}
C {lab_pin.sym} 320 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 480 0 0 {name=xsink lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.5u l=1u ng=1 model=sg13_hv_nmos}
N 280 450 320 450 {lab=o}
C {lab_pin.sym} 320 450 0 1 {name=l29 sig_type=std_logic lab=o}
N 240 480 200 480 {lab=nd}
C {lab_pin.sym} 200 480 0 0 {name=l30 sig_type=std_logic lab=nd}
N 280 510 320 510 {lab=vss}
C {lab_pin.sym} 320 510 0 1 {name=l31 sig_type=std_logic lab=vss}
N 280 480 320 480 {lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {inverters} 460 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=xinverter1_p lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.5u l=1u ng=1 model=sg13_hv_pmos}
N 540 30 580 30 {lab=o1}
C {lab_pin.sym} 580 30 0 1 {name=l33 sig_type=std_logic lab=o1}
N 500 0 460 0 {lab=o}
C {lab_pin.sym} 460 0 0 0 {name=l34 sig_type=std_logic lab=o}
N 540 -30 580 -30 {lab=vdd}
C {lab_pin.sym} 580 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 540 0 580 0 {lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=xinverter1_n lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.5u l=1u ng=1 model=sg13_hv_nmos}
N 540 130 580 130 {lab=o1}
C {lab_pin.sym} 580 130 0 1 {name=l37 sig_type=std_logic lab=o1}
N 500 160 460 160 {lab=o}
C {lab_pin.sym} 460 160 0 0 {name=l38 sig_type=std_logic lab=o}
N 540 190 580 190 {lab=vss}
C {lab_pin.sym} 580 190 0 1 {name=l39 sig_type=std_logic lab=vss}
N 540 160 580 160 {lab=vss}
C {lab_pin.sym} 580 160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 320 0 0 {name=xinverter2_p lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.5u l=0.5u ng=1 model=sg13_hv_pmos}
N 540 350 580 350 {lab=o2}
C {lab_pin.sym} 580 350 0 1 {name=l41 sig_type=std_logic lab=o2}
N 500 320 460 320 {lab=o1}
C {lab_pin.sym} 460 320 0 0 {name=l42 sig_type=std_logic lab=o1}
N 540 290 580 290 {lab=vdd}
C {lab_pin.sym} 580 290 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 540 320 580 320 {lab=vdd}
C {lab_pin.sym} 580 320 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=xinverter2_n lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.5u l=0.5u ng=1 model=sg13_hv_nmos}
N 540 450 580 450 {lab=o2}
C {lab_pin.sym} 580 450 0 1 {name=l45 sig_type=std_logic lab=o2}
N 500 480 460 480 {lab=o1}
C {lab_pin.sym} 460 480 0 0 {name=l46 sig_type=std_logic lab=o1}
N 540 510 580 510 {lab=vss}
C {lab_pin.sym} 580 510 0 1 {name=l47 sig_type=std_logic lab=vss}
N 540 480 580 480 {lab=vss}
C {lab_pin.sym} 580 480 0 1 {name=l48 sig_type=std_logic lab=vss}
T {clock driver} 720 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=xinverter3_p lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=2u l=0.5u ng=1 model=sg13_hv_pmos}
N 800 30 840 30 {lab=clk}
C {iopin.sym} 840 30 0 0 {name=p49 lab=clk}
N 760 0 720 0 {lab=o2}
C {lab_pin.sym} 720 0 0 0 {name=l50 sig_type=std_logic lab=o2}
N 800 -30 840 -30 {lab=vdd}
C {lab_pin.sym} 840 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 800 0 840 0 {lab=vdd}
C {lab_pin.sym} 840 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 160 0 0 {name=xinverter3_n lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=0.5u ng=1 model=sg13_hv_nmos}
N 800 130 840 130 {lab=clk}
C {lab_pin.sym} 840 130 0 1 {name=l53 sig_type=std_logic lab=clk}
N 760 160 720 160 {lab=o2}
C {lab_pin.sym} 720 160 0 0 {name=l54 sig_type=std_logic lab=o2}
N 800 190 840 190 {lab=vss}
C {lab_pin.sym} 840 190 0 1 {name=l55 sig_type=std_logic lab=vss}
N 800 160 840 160 {lab=vss}
C {lab_pin.sym} 840 160 0 1 {name=l56 sig_type=std_logic lab=vss}

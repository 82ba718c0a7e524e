v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by blocks/wien/stubs.py from its device table} 0 -200 0 0 0.3 0.3 {}
T {replica and threshold} -60 -120 0 0 0.3 0.3 {}
C {resarray_reg.sym} 0 0 0 0 {name=xstrings}
N -80 0 -120 0 {lab=vdd}
C {iopin.sym} -120 0 0 1 {name=p1 lab=vdd}
N -80 20 -120 20 {lab=vrep}
C {lab_pin.sym} -120 20 0 0 {name=l2 sig_type=std_logic lab=vrep}
N -80 40 -120 40 {lab=bridge}
C {iopin.sym} -120 40 0 1 {name=p3 lab=bridge}
N -80 60 -120 60 {lab=integrator}
C {iopin.sym} -120 60 0 1 {name=p4 lab=integrator}
N -80 80 -120 80 {lab=vss}
C {iopin.sym} -120 80 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=xreplica_sink lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.75u l=1.5u ng=1 model=sg13_hv_nmos}
N 20 130 60 130 {lab=vrep}
C {lab_pin.sym} 60 130 0 1 {name=l6 sig_type=std_logic lab=vrep}
N -20 160 -60 160 {lab=itail}
C {iopin.sym} -60 160 0 1 {name=p7 lab=itail}
N 20 190 60 190 {lab=vss}
C {lab_pin.sym} 60 190 0 1 {name=l8 sig_type=std_logic lab=vss}
N 20 160 60 160 {lab=vss}
C {lab_pin.sym} 60 160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=xthreshold lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=2u l=1u ng=1 model=sg13_hv_pmos}
N 20 350 60 350 {lab=vpk}
C {lab_pin.sym} 60 350 0 1 {name=l10 sig_type=std_logic lab=vpk}
N -20 320 -60 320 {lab=vpk}
C {lab_pin.sym} -60 320 0 0 {name=l11 sig_type=std_logic lab=vpk}
N 20 290 60 290 {lab=vrep}
C {lab_pin.sym} 60 290 0 1 {name=l12 sig_type=std_logic lab=vrep}
N 20 320 60 320 {lab=vdd}
C {lab_pin.sym} 60 320 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=xthreshold_sink lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.5u l=10u ng=1 model=sg13_hv_nmos}
N 20 450 60 450 {lab=vpk}
C {lab_pin.sym} 60 450 0 1 {name=l14 sig_type=std_logic lab=vpk}
N -20 480 -60 480 {lab=itail}
C {lab_pin.sym} -60 480 0 0 {name=l15 sig_type=std_logic lab=itail}
N 20 510 60 510 {lab=vss}
C {lab_pin.sym} 60 510 0 1 {name=l16 sig_type=std_logic lab=vss}
N 20 480 60 480 {lab=vss}
C {lab_pin.sym} 60 480 0 1 {name=l17 sig_type=std_logic lab=vss}
T {peak detectors} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=xpeak_a lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=1u ng=1 model=sg13_hv_pmos}
N 280 30 320 30 {lab=det}
C {lab_pin.sym} 320 30 0 1 {name=l18 sig_type=std_logic lab=det}
N 240 0 200 0 {lab=vpk}
C {lab_pin.sym} 200 0 0 0 {name=l19 sig_type=std_logic lab=vpk}
N 280 -30 320 -30 {lab=xa}
C {iopin.sym} 320 -30 0 0 {name=p20 lab=xa}
N 280 0 320 0 {lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 160 0 0 {name=xpeak_b lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=1u ng=1 model=sg13_hv_pmos}
N 280 190 320 190 {lab=det}
C {lab_pin.sym} 320 190 0 1 {name=l22 sig_type=std_logic lab=det}
N 240 160 200 160 {lab=vpk}
C {lab_pin.sym} 200 160 0 0 {name=l23 sig_type=std_logic lab=vpk}
N 280 130 320 130 {lab=xb}
C {iopin.sym} 320 130 0 0 {name=p24 lab=xb}
N 280 160 320 160 {lab=vdd}
C {lab_pin.sym} 320 160 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 320 0 0 {name=xdiode lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=0.5u l=2u ng=1 model=sg13_hv_nmos}
N 280 290 320 290 {lab=det}
C {lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=det}
N 240 320 200 320 {lab=det}
C {lab_pin.sym} 200 320 0 0 {name=l27 sig_type=std_logic lab=det}
N 280 350 320 350 {lab=vss}
C {lab_pin.sym} 320 350 0 1 {name=l28 sig_type=std_logic lab=vss}
N 280 320 320 320 {lab=vss}
C {lab_pin.sym} 320 320 0 1 {name=l29 sig_type=std_logic lab=vss}
T {integrator and bridge gate} 460 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=xpullup lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=1u l=1u ng=1 model=sg13_hv_pmos}
N 540 30 580 30 {lab=bridge}
C {lab_pin.sym} 580 30 0 1 {name=l30 sig_type=std_logic lab=bridge}
N 500 0 460 0 {lab=vpk}
C {lab_pin.sym} 460 0 0 0 {name=l31 sig_type=std_logic lab=vpk}
N 540 -30 580 -30 {lab=vrep}
C {lab_pin.sym} 580 -30 0 1 {name=l32 sig_type=std_logic lab=vrep}
N 540 0 580 0 {lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=xlimit lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=2u l=2.5u ng=1 model=sg13_hv_nmos}
N 540 130 580 130 {lab=bridge}
C {lab_pin.sym} 580 130 0 1 {name=l34 sig_type=std_logic lab=bridge}
N 500 160 460 160 {lab=itail}
C {lab_pin.sym} 460 160 0 0 {name=l35 sig_type=std_logic lab=itail}
N 540 190 580 190 {lab=limited}
C {lab_pin.sym} 580 190 0 1 {name=l36 sig_type=std_logic lab=limited}
N 540 160 580 160 {lab=vss}
C {lab_pin.sym} 580 160 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=xpulldown lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=2u l=2u ng=1 model=sg13_hv_nmos}
N 540 290 580 290 {lab=limited}
C {lab_pin.sym} 580 290 0 1 {name=l38 sig_type=std_logic lab=limited}
N 500 320 460 320 {lab=det}
C {lab_pin.sym} 460 320 0 0 {name=l39 sig_type=std_logic lab=det}
N 540 350 580 350 {lab=vss}
C {lab_pin.sym} 580 350 0 1 {name=l40 sig_type=std_logic lab=vss}
N 540 320 580 320 {lab=vss}
C {lab_pin.sym} 580 320 0 1 {name=l41 sig_type=std_logic lab=vss}
C {caparray_reg.sym} 520 480 0 0 {name=xintegrator}
N 440 480 400 480 {lab=integrator}
C {lab_pin.sym} 400 480 0 0 {name=l42 sig_type=std_logic lab=integrator}
N 440 500 400 500 {lab=vdd}
C {lab_pin.sym} 400 500 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 440 520 400 520 {lab=vss}
C {lab_pin.sym} 400 520 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=xripple lvs_format="@name @pinlist @model w=@w l=@l" w=12u l=12u model=cap_cmim}
N 520 610 560 610 {lab=bridge}
C {lab_pin.sym} 560 610 0 1 {name=l45 sig_type=std_logic lab=bridge}
N 520 670 560 670 {lab=vdd}
C {lab_pin.sym} 560 670 0 1 {name=l46 sig_type=std_logic lab=vdd}

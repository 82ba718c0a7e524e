magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798063036
<< checkpaint >>
rect -2140 -2140 3340 2940
<< ptapdiff >>
rect -140 920 1340 940
rect -140 -120 -120 920
rect 0 780 1200 800
rect 0 20 20 780
rect 1180 401 1200 780
rect 1180 20 1200 400
rect 0 0 1200 20
rect 1320 -120 1340 920
rect -140 -140 1340 -120
<< ptapdiffcont >>
rect -120 800 1320 920
rect -120 0 0 800
rect 1200 401 1320 800
rect 1319 400 1320 401
rect 1200 0 1320 400
rect -120 -120 1320 0
<< metal1 >>
rect -130 920 1330 930
rect -130 -120 -120 920
rect 0 790 1200 800
rect 0 10 10 790
rect 1190 401 1200 790
rect 1190 10 1200 400
rect 0 0 1200 10
rect 1320 -120 1330 920
rect -130 -130 1330 -120
<< labels >>
rlabel metal1 -120 -120 1320 0 0 sub
port 1 nsew default bidirectional
<< properties >>
string elaprim_dict kind ptap inner {0 0 6 4} width 0.6 gap none
string elaprim_generator guardring
string elaprim_rings {ptap sub 0 0 6 4 0.6}
<< end >>

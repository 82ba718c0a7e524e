magic
tech ihp-sg13g2
timestamp 1798063036
<< checkpaint >>
rect -1094 -1094 1694 1494
<< nwell >>
rect -94 366 694 494
rect -94 34 34 366
rect 566 34 694 366
rect -94 -94 694 34
<< ntapdiff >>
rect -70 460 670 470
rect -70 -60 -60 460
rect 0 390 600 400
rect 0 10 10 390
rect 590 10 600 390
rect 0 0 600 10
rect 660 -60 670 460
rect -70 -70 670 -60
<< ntapdiffcont >>
rect -60 400 660 460
rect -60 0 0 400
rect 600 0 660 400
rect -60 -60 660 0
<< metal1 >>
rect -65 460 665 465
rect -65 -60 -60 460
rect 0 395 600 400
rect 0 5 5 395
rect 595 5 600 395
rect 0 0 600 5
rect 660 -60 665 460
rect -65 -65 665 -60
<< labels >>
rlabel metal1 -60 -60 660 0 0 well
port 1 nsew default bidirectional
<< properties >>
string elaprim_dict kind ntap inner {0 0 6 4} width 0.6 gap none
string elaprim_generator guardring
string elaprim_rings {ntap well 0 0 6 4 0.6}
<< end >>

magic
tech ihp-sg13g2
timestamp 1798063036
<< checkpaint >>
rect -1070 -1070 1670 1470
<< ptapdiff >>
rect -70 460 670 470
rect -70 -60 -60 460
rect 0 390 600 400
rect 0 10 10 390
rect 590 10 600 390
rect 0 0 600 10
rect 660 -60 670 460
rect -70 -70 670 -60
<< ptapdiffcont >>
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
rlabel metal1 -60 -60 660 0 0 sub
port 1 nsew default bidirectional
<< properties >>
string elaprim_dict kind ptap inner {0 0 6 4} width 0.6 gap none
string elaprim_generator guardring
<< end >>

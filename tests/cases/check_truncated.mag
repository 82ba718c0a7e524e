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

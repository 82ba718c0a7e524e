magic
tech ihp-sg13g2
timestamp 1798063036
<< checkpaint >>
rect -1000 -1000 1100 1300
<< metal1 >>
rect 0 0 100 300
<< end >>

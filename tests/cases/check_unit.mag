magic
tech ihp-sg13g2
timestamp 1798063036
<< checkpaint >>
rect -1000 -1000 1100 1200
<< metal1 >>
rect 0 0 100 200
<< end >>

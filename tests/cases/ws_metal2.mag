magic
tech ihp-sg13g2
timestamp 0
<< metal2 >>
rect 0 0 100 500
rect 120 0 220 500
rect 1000 0 1100 500
rect 1130 0 1230 500
<< end >>

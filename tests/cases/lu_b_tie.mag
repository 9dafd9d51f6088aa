magic
tech ihp-sg13g2
timestamp 0
<< psubdiffcont >>
rect 3000 0 3200 200
<< end >>

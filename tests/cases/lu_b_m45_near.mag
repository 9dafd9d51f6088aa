magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 1950 3000 2150 3200
use lu_b_tie  tie1
timestamp 0
transform 0 1 0 1 0 0
box 3000 0 3200 200
<< end >>

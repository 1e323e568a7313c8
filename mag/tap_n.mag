magic
tech ihp-sg13g2
timestamp 1798057483
<< checkpaint >>
rect -1000 -1000 2200 1154
<< nwell >>
rect 0 0 1200 154
<< hvnsubdiff >>
rect 62 85 1138 92
rect 62 69 69 85
rect 1131 69 1138 85
rect 62 62 1138 69
<< hvnsubdiffcont >>
rect 69 69 1131 85
<< metal1 >>
rect 0 85 1200 92
rect 0 69 69 85
rect 1131 69 1200 85
rect 0 62 1200 69
<< labels >>
rlabel metal1 0 62 30 92 0 VDD
port 1 nsew
<< end >>

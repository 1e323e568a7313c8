magic
tech ihp-sg13g2
timestamp 1798057483
<< checkpaint >>
rect -1000 -1092 1200 1154
<< nwell >>
rect 0 0 200 154
<< hvpsubdiff >>
rect 0 -69 200 -62
rect 0 -85 7 -69
rect 193 -85 200 -69
rect 0 -92 200 -85
<< hvnsubdiff >>
rect 62 85 138 92
rect 62 69 69 85
rect 131 69 138 85
rect 62 62 138 69
<< hvpsubdiffcont >>
rect 7 -85 193 -69
<< hvnsubdiffcont >>
rect 69 69 131 85
<< metal1 >>
rect 0 85 200 92
rect 0 69 69 85
rect 131 69 200 85
rect 0 62 200 69
rect 0 -69 200 -62
rect 0 -85 7 -69
rect 193 -85 200 -69
rect 0 -92 200 -85
<< labels >>
rlabel metal1 0 62 30 92 0 VDD
port 1 nsew
rlabel metal1 0 -92 30 -62 0 VSS
port 2 nsew
<< end >>

magic
tech ihp-sg13g2
timestamp 1798057483
<< checkpaint >>
rect -1000 -1000 2200 1030
<< hvpsubdiff >>
rect 0 23 1200 30
rect 0 7 7 23
rect 1193 7 1200 23
rect 0 0 1200 7
<< hvpsubdiffcont >>
rect 7 7 1193 23
<< metal1 >>
rect 0 23 1200 30
rect 0 7 7 23
rect 1193 7 1200 23
rect 0 0 1200 7
<< labels >>
rlabel metal1 0 0 30 30 0 VSS
port 1 nsew
<< end >>

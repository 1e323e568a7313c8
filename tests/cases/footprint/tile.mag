magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect -2000 -2000 4400 6000
<< metal1 >>
rect 0 0 400 100
use leaf  leaf_0
timestamp 1
transform 1 0 1000 0 1 2000
box 0 0 1400 1000
<< labels >>
rlabel metal1 0 0 100 100 0 VSS
port 1 nsew
<< end >>

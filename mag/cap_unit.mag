magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2000 -2000 3046 3046
<< metal5 >>
rect 0 0 120 1046
<< metal6 >>
rect 160 160 886 886
use cap_unit_mim  cap_unit_mim_0
timestamp 1798057483
transform 1 0 523 0 1 523
box -523 -523 523 523
<< labels >>
rlabel metal6 160 160 886 886 0 TOP
port 1 nsew
rlabel metal5 0 0 120 1046 0 BOT
port 2 nsew
<< end >>

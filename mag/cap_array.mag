magic
tech ihp-sg13g2
timestamp 1798057483
<< checkpaint >>
rect -1000 -1000 1986 1523
<< metal5 >>
rect 0 0 60 523
<< metal6 >>
rect 80 80 906 443
use cap_unit  cap_unit_0
timestamp 1798057483
transform 1 0 0 0 1 0
box 0 0 523 523
use cap_unit  cap_unit_1
timestamp 1798057483
transform 1 0 463 0 1 0
box 0 0 523 523
<< labels >>
rlabel metal6 80 80 906 443 0 TOP
port 1 nsew
rlabel metal5 0 0 60 523 0 BOT
port 2 nsew
<< end >>

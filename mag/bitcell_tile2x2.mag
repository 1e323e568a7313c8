magic
tech ihp-sg13g2
timestamp 1798052725
<< checkpaint >>
rect -1031 -1015 2151 1559
<< metal1 >>
rect 0 531 30 557
rect 0 259 30 285
rect 0 -13 30 13
<< metal2 >>
rect 0 389 30 419
rect 0 338 30 368
rect 0 176 30 206
rect 0 125 30 155
<< metal3 >>
rect 20 0 50 30
rect 317 0 347 30
rect 377 0 407 30
rect 713 0 743 30
rect 773 0 803 30
rect 1070 0 1100 30
use bitcell_8t  bitcell_8t_0
timestamp 1798052725
transform 1 0 0 0 1 0
box -31 -15 606 318
use bitcell_8t  bitcell_8t_1
timestamp 1798052725
transform -1 0 1120 0 1 0
box -31 -15 606 318
use bitcell_8t  bitcell_8t_2
timestamp 1798052725
transform 1 0 0 0 -1 544
box -31 -15 606 318
use bitcell_8t  bitcell_8t_3
timestamp 1798052725
transform -1 0 1120 0 -1 544
box -31 -15 606 318
<< labels >>
rlabel metal2 0 125 30 155 0 WWL0
port 1 nsew
rlabel metal2 0 176 30 206 0 RWL0
port 2 nsew
rlabel metal2 0 389 30 419 0 WWL1
port 3 nsew
rlabel metal2 0 338 30 368 0 RWL1
port 4 nsew
rlabel metal3 317 0 347 30 0 WBL0
port 5 nsew
rlabel metal3 377 0 407 30 0 WBLB0
port 6 nsew
rlabel metal3 20 0 50 30 0 RBL0
port 7 nsew
rlabel metal3 773 0 803 30 0 WBL1
port 8 nsew
rlabel metal3 713 0 743 30 0 WBLB1
port 9 nsew
rlabel metal3 1070 0 1100 30 0 RBL1
port 10 nsew
rlabel metal1 0 -13 30 13 0 VSS
port 11 nsew
rlabel metal1 0 259 30 285 0 VDD
port 12 nsew
rlabel metal1 0 531 30 557 0 VSS
port 11 nsew
<< end >>

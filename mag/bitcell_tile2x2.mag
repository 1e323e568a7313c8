magic
tech ihp-sg13g2
timestamp 1798054581
<< checkpaint >>
rect -1020 -1046 1932 1398
<< metal2 >>
rect 62 0 82 30
rect 146 0 166 30
rect 275 0 295 30
rect 404 0 424 30
rect 488 0 508 30
rect 617 0 637 30
rect 746 0 766 30
rect 830 0 850 30
<< metal3 >>
rect 0 254 30 274
rect 0 210 30 230
rect 0 122 30 142
rect 0 78 30 98
rect 0 -12 30 12
use bitcell_8t  bitcell_8t_0
timestamp 1798054581
transform 1 0 0 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_1
timestamp 1798054581
transform -1 0 912 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_2
timestamp 1798054581
transform 1 0 0 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_3
timestamp 1798054581
transform -1 0 912 0 -1 352
box -20 -46 456 222
<< labels >>
rlabel metal3 0 78 30 98 0 WWL0
port 1 nsew
rlabel metal3 0 122 30 142 0 RWL0
port 2 nsew
rlabel metal3 0 254 30 274 0 WWL1
port 3 nsew
rlabel metal3 0 210 30 230 0 RWL1
port 4 nsew
rlabel metal2 146 0 166 30 0 WBL0
port 5 nsew
rlabel metal2 404 0 424 30 0 WBLB0
port 6 nsew
rlabel metal2 62 0 82 30 0 RBL0
port 7 nsew
rlabel metal2 746 0 766 30 0 WBL1
port 8 nsew
rlabel metal2 488 0 508 30 0 WBLB1
port 9 nsew
rlabel metal2 830 0 850 30 0 RBL1
port 10 nsew
rlabel metal2 275 0 295 30 0 VDD
port 11 nsew
rlabel metal2 617 0 637 30 0 VDD
port 11 nsew
rlabel metal3 0 -12 30 12 0 VSS
port 12 nsew
<< end >>

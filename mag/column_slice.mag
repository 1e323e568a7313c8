magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798005015
<< checkpaint >>
rect -2000 -2000 4400 10846
<< metal2 >>
rect 1534 0 1594 60
<< metal3 >>
rect 140 8786 200 8846
rect 2070 0 2130 60
<< metal4 >>
rect 0 8662 60 8722
rect 0 8540 60 8600
rect 0 7970 60 8030
rect 0 7846 60 7906
rect 0 7630 60 7690
rect 0 468 60 528
use cap_array  cap_array_0
timestamp 1798005014
transform 1 0 380 0 1 2540
box 0 0 1972 1046
use cap_array  cap_array_1
timestamp 1798005014
transform 1 0 380 0 1 3660
box 0 0 1972 1046
use cap_array  cap_array_2
timestamp 1798005014
transform 1 0 380 0 1 4860
box 0 0 1972 1046
use column_slice_wiring  column_slice_wiring_0
timestamp 1798005015
transform 1 0 0 0 1 0
box 0 0 2400 8846
use input_pair  input_pair_0
timestamp 1798005015
transform 1 0 1180 0 1 5408
box -604 -2912 1124 532
use load_mirror  load_mirror_0
timestamp 1798005015
transform 1 0 1090 0 1 1778
box -1018 -594 1018 594
use tail_source  tail_source_0
timestamp 1798005015
transform 1 0 1600 0 1 6974
box -742 -674 742 748
use tgate  tgate_0
timestamp 1798005015
transform 1 0 1631 0 1 682
box -237 -622 629 378
use tgate  tgate_1
timestamp 1798005015
transform 1 0 377 0 1 8468
box -237 -622 629 378
<< labels >>
rlabel metal4 0 8662 60 8722 0 VDD
port 1 nsew
rlabel metal4 0 7846 60 7906 0 VSS
port 2 nsew
rlabel metal4 0 8540 60 8600 0 SMPB
port 3 nsew
rlabel metal4 0 7970 60 8030 0 SMP
port 4 nsew
rlabel metal4 0 7630 60 7690 0 VBP
port 5 nsew
rlabel metal4 0 468 60 528 0 OUT
port 6 nsew
rlabel metal3 140 8786 200 8846 0 COL
port 7 nsew
rlabel metal3 2070 0 2130 60 0 RDB
port 8 nsew
rlabel metal2 1534 0 1594 60 0 RD
port 9 nsew
<< end >>

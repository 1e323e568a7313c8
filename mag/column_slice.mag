magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798163561
<< checkpaint >>
rect -2000 -2000 4400 8580
<< metal2 >>
rect 140 0 200 60
<< metal3 >>
rect 20 6520 80 6580
rect 956 0 1016 60
<< metal4 >>
rect 0 2134 60 2194
rect 0 1150 60 1210
rect 0 990 60 1050
rect 0 334 60 394
rect 0 184 60 244
rect 0 60 60 120
use cap_array  cap_array_0
timestamp 1798163561
transform 1 0 380 0 1 2624
box 0 0 1972 1046
use cap_array  cap_array_1
timestamp 1798163561
transform 1 0 380 0 1 3824
box 0 0 1972 1046
use cap_array  cap_array_2
timestamp 1798163561
transform 1 0 380 0 1 4944
box 0 0 1972 1046
use column_slice_wiring  column_slice_wiring_0
timestamp 1798163561
transform 1 0 0 0 1 0
box 0 0 2400 6580
use input_pair  input_pair_0
timestamp 1798163561
transform 1 0 1248 0 1 5808
box -604 -2362 1124 482
use load_mirror  load_mirror_0
timestamp 1798163561
transform 1 0 1158 0 1 2728
box -1018 -594 1018 594
use tail_source  tail_source_0
timestamp 1798163561
transform 0 1 1608 -1 0 802
box -742 -674 742 748
use tgate  tgate_0
timestamp 1798163561
transform 0 1 762 -1 0 689
box -237 -622 629 378
use tgate  tgate_1
timestamp 1798163561
transform 0 1 762 1 0 1223
box -237 -622 629 378
<< labels >>
rlabel metal4 0 60 60 120 0 OUT
port 1 nsew
rlabel metal4 0 184 60 244 0 VDD
port 2 nsew
rlabel metal4 0 334 60 394 0 VBP
port 3 nsew
rlabel metal4 0 990 60 1050 0 SMPB
port 4 nsew
rlabel metal4 0 1150 60 1210 0 SMP
port 5 nsew
rlabel metal4 0 2134 60 2194 0 VSS
port 6 nsew
rlabel metal3 20 6520 80 6580 0 COL
port 7 nsew
rlabel metal3 956 0 1016 60 0 RDB
port 8 nsew
rlabel metal2 140 0 200 60 0 RD
port 9 nsew
<< end >>

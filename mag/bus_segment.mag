magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -820 3664 3220 4400
rect -1124 3536 3524 3664
rect -2000 -1296 4400 3536
rect -2000 -1300 3400 -1296
rect -2000 -2000 3220 -1300
<< nwell >>
rect 876 1136 1524 1664
<< hvpsubdiff >>
rect 1000 746 1400 760
rect 1000 714 1014 746
rect 1386 714 1400 746
rect 1000 700 1400 714
<< hvnsubdiff >>
rect 1000 1526 1400 1540
rect 1000 1494 1014 1526
rect 1386 1494 1400 1526
rect 1000 1480 1400 1494
<< hvpsubdiffcont >>
rect 1014 714 1386 746
<< hvnsubdiffcont >>
rect 1014 1494 1386 1526
<< metal1 >>
rect 0 1526 2400 1536
rect 0 1494 1014 1526
rect 1386 1494 2400 1526
rect 0 1484 2400 1494
rect 0 1404 2400 1444
rect 1008 1140 1070 1274
rect 1174 1150 1226 1274
rect 0 1100 1070 1140
rect 1008 966 1070 1100
rect 1170 1140 1230 1150
rect 1170 1100 1180 1140
rect 1220 1100 1230 1140
rect 1170 1090 1230 1100
rect 1174 966 1226 1090
rect 0 796 2400 836
rect 0 746 2400 756
rect 0 714 1014 746
rect 1386 714 2400 746
rect 0 704 2400 714
<< via1 >>
rect 1180 1100 1220 1140
<< metal2 >>
rect 1180 1140 1220 2400
rect 1180 0 1220 1100
use bus_segment_nmos  bus_segment_nmos_0
timestamp 0
transform 1 0 1117 0 1 901
box -113 -115 113 115
use bus_segment_pmos  bus_segment_pmos_0
timestamp 0
transform 1 0 1122 0 1 1339
box -232 -203 232 165
<< labels >>
rlabel metal2 1180 2340 1220 2400 0 COL
port 1 nsew
rlabel metal2 1180 0 1220 60 0 COL
port 1 nsew
rlabel metal1 0 1100 60 1140 0 PIX
port 2 nsew
rlabel metal1 0 796 60 836 0 RS
port 3 nsew
rlabel metal1 0 1404 60 1444 0 RSB
port 4 nsew
rlabel metal1 0 1484 60 1536 0 VDD
port 5 nsew
rlabel metal1 0 704 60 756 0 VSS
port 6 nsew
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798146687
<< checkpaint >>
rect -4834 8024 40400 8580
rect -4834 2368 40898 8024
rect -4834 -838 40960 2368
rect -4718 -2124 40960 -838
rect -4718 -2132 40898 -2124
<< metal2 >>
rect -2122 6520 -2062 6580
rect -1667 1162 -1607 1222
rect 140 0 200 60
rect 2540 0 2600 60
rect 4940 0 5000 60
rect 7340 0 7400 60
rect 9740 0 9800 60
rect 12140 0 12200 60
rect 14540 0 14600 60
rect 16940 0 17000 60
rect 19340 0 19400 60
rect 21740 0 21800 60
rect 24140 0 24200 60
rect 26540 0 26600 60
rect 28940 0 29000 60
rect 31340 0 31400 60
rect 33740 0 33800 60
rect 36140 0 36200 60
<< metal3 >>
rect 20 6520 80 6580
rect 2420 6520 2480 6580
rect 4820 6520 4880 6580
rect 7220 6520 7280 6580
rect 9620 6520 9680 6580
rect 12020 6520 12080 6580
rect 14420 6520 14480 6580
rect 16820 6520 16880 6580
rect 19220 6520 19280 6580
rect 21620 6520 21680 6580
rect 24020 6520 24080 6580
rect 26420 6520 26480 6580
rect 28820 6520 28880 6580
rect 31220 6520 31280 6580
rect 33620 6520 33680 6580
rect 36020 6520 36080 6580
rect 956 0 1016 60
rect 3356 0 3416 60
rect 5756 0 5816 60
rect 8156 0 8216 60
rect 10556 0 10616 60
rect 12956 0 13016 60
rect 15356 0 15416 60
rect 17756 0 17816 60
rect 20156 0 20216 60
rect 22556 0 22616 60
rect 24956 0 25016 60
rect 27356 0 27416 60
rect 29756 0 29816 60
rect 32156 0 32216 60
rect 34556 0 34616 60
rect 36956 0 37016 60
<< metal4 >>
rect 0 2134 60 2194
rect 0 184 60 244
rect 0 60 60 120
use column_slice  column_slice_0
timestamp 1798146687
transform 1 0 0 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_1
timestamp 1798146687
transform 1 0 2400 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_2
timestamp 1798146687
transform 1 0 4800 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_3
timestamp 1798146687
transform 1 0 7200 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_4
timestamp 1798146687
transform 1 0 9600 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_5
timestamp 1798146687
transform 1 0 12000 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_6
timestamp 1798146687
transform 1 0 14400 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_7
timestamp 1798146687
transform 1 0 16800 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_8
timestamp 1798146687
transform 1 0 19200 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_9
timestamp 1798146687
transform 1 0 21600 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_10
timestamp 1798146687
transform 1 0 24000 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_11
timestamp 1798146687
transform 1 0 26400 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_12
timestamp 1798146687
transform 1 0 28800 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_13
timestamp 1798146687
transform 1 0 31200 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_14
timestamp 1798146687
transform 1 0 33600 0 1 0
box 0 0 2400 6580
use column_slice  column_slice_15
timestamp 1798146687
transform 1 0 36000 0 1 0
box 0 0 2400 6580
use column_strip16_wiring  column_strip16_wiring_0
timestamp 1798146687
transform 1 0 0 0 1 0
box -2718 -132 38898 6024
use edge_left  edge_left_0
timestamp 1798146687
transform 1 0 -2092 0 1 4520
box -742 -3358 1932 2060
use edge_right  edge_right_0
timestamp 1798146687
transform 1 0 38560 0 1 60
box 0 -184 400 308
<< labels >>
rlabel metal3 20 6520 80 6580 0 COL[0]
port 1 nsew
rlabel metal2 140 0 200 60 0 RD[0]
port 2 nsew
rlabel metal3 956 0 1016 60 0 RDB[0]
port 3 nsew
rlabel metal3 2420 6520 2480 6580 0 COL[1]
port 4 nsew
rlabel metal2 2540 0 2600 60 0 RD[1]
port 5 nsew
rlabel metal3 3356 0 3416 60 0 RDB[1]
port 6 nsew
rlabel metal3 4820 6520 4880 6580 0 COL[2]
port 7 nsew
rlabel metal2 4940 0 5000 60 0 RD[2]
port 8 nsew
rlabel metal3 5756 0 5816 60 0 RDB[2]
port 9 nsew
rlabel metal3 7220 6520 7280 6580 0 COL[3]
port 10 nsew
rlabel metal2 7340 0 7400 60 0 RD[3]
port 11 nsew
rlabel metal3 8156 0 8216 60 0 RDB[3]
port 12 nsew
rlabel metal3 9620 6520 9680 6580 0 COL[4]
port 13 nsew
rlabel metal2 9740 0 9800 60 0 RD[4]
port 14 nsew
rlabel metal3 10556 0 10616 60 0 RDB[4]
port 15 nsew
rlabel metal3 12020 6520 12080 6580 0 COL[5]
port 16 nsew
rlabel metal2 12140 0 12200 60 0 RD[5]
port 17 nsew
rlabel metal3 12956 0 13016 60 0 RDB[5]
port 18 nsew
rlabel metal3 14420 6520 14480 6580 0 COL[6]
port 19 nsew
rlabel metal2 14540 0 14600 60 0 RD[6]
port 20 nsew
rlabel metal3 15356 0 15416 60 0 RDB[6]
port 21 nsew
rlabel metal3 16820 6520 16880 6580 0 COL[7]
port 22 nsew
rlabel metal2 16940 0 17000 60 0 RD[7]
port 23 nsew
rlabel metal3 17756 0 17816 60 0 RDB[7]
port 24 nsew
rlabel metal3 19220 6520 19280 6580 0 COL[8]
port 25 nsew
rlabel metal2 19340 0 19400 60 0 RD[8]
port 26 nsew
rlabel metal3 20156 0 20216 60 0 RDB[8]
port 27 nsew
rlabel metal3 21620 6520 21680 6580 0 COL[9]
port 28 nsew
rlabel metal2 21740 0 21800 60 0 RD[9]
port 29 nsew
rlabel metal3 22556 0 22616 60 0 RDB[9]
port 30 nsew
rlabel metal3 24020 6520 24080 6580 0 COL[10]
port 31 nsew
rlabel metal2 24140 0 24200 60 0 RD[10]
port 32 nsew
rlabel metal3 24956 0 25016 60 0 RDB[10]
port 33 nsew
rlabel metal3 26420 6520 26480 6580 0 COL[11]
port 34 nsew
rlabel metal2 26540 0 26600 60 0 RD[11]
port 35 nsew
rlabel metal3 27356 0 27416 60 0 RDB[11]
port 36 nsew
rlabel metal3 28820 6520 28880 6580 0 COL[12]
port 37 nsew
rlabel metal2 28940 0 29000 60 0 RD[12]
port 38 nsew
rlabel metal3 29756 0 29816 60 0 RDB[12]
port 39 nsew
rlabel metal3 31220 6520 31280 6580 0 COL[13]
port 40 nsew
rlabel metal2 31340 0 31400 60 0 RD[13]
port 41 nsew
rlabel metal3 32156 0 32216 60 0 RDB[13]
port 42 nsew
rlabel metal3 33620 6520 33680 6580 0 COL[14]
port 43 nsew
rlabel metal2 33740 0 33800 60 0 RD[14]
port 44 nsew
rlabel metal3 34556 0 34616 60 0 RDB[14]
port 45 nsew
rlabel metal3 36020 6520 36080 6580 0 COL[15]
port 46 nsew
rlabel metal2 36140 0 36200 60 0 RD[15]
port 47 nsew
rlabel metal3 36956 0 37016 60 0 RDB[15]
port 48 nsew
rlabel metal4 0 60 60 120 0 OUT
port 49 nsew
rlabel metal4 0 184 60 244 0 VDD
port 50 nsew
rlabel metal4 0 2134 60 2194 0 VSS
port 51 nsew
rlabel metal2 -2122 6520 -2062 6580 0 IBIAS
port 52 nsew
rlabel metal2 -1667 1162 -1607 1222 0 SMP
port 53 nsew
<< end >>

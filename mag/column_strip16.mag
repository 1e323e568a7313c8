magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798022704
<< checkpaint >>
rect -4834 10722 40400 10846
rect -4834 3060 40898 10722
rect -4834 1428 40960 3060
rect -4718 -1432 40960 1428
rect -4718 -1440 40898 -1432
rect -2000 -2000 40400 -1440
<< metal2 >>
rect -2122 8786 -2062 8846
rect -1667 3428 -1607 3488
rect 1534 0 1594 60
rect 3934 0 3994 60
rect 6334 0 6394 60
rect 8734 0 8794 60
rect 11134 0 11194 60
rect 13534 0 13594 60
rect 15934 0 15994 60
rect 18334 0 18394 60
rect 20734 0 20794 60
rect 23134 0 23194 60
rect 25534 0 25594 60
rect 27934 0 27994 60
rect 30334 0 30394 60
rect 32734 0 32794 60
rect 35134 0 35194 60
rect 37534 0 37594 60
<< metal3 >>
rect 140 8786 200 8846
rect 2540 8786 2600 8846
rect 4940 8786 5000 8846
rect 7340 8786 7400 8846
rect 9740 8786 9800 8846
rect 12140 8786 12200 8846
rect 14540 8786 14600 8846
rect 16940 8786 17000 8846
rect 19340 8786 19400 8846
rect 21740 8786 21800 8846
rect 24140 8786 24200 8846
rect 26540 8786 26600 8846
rect 28940 8786 29000 8846
rect 31340 8786 31400 8846
rect 33740 8786 33800 8846
rect 36140 8786 36200 8846
rect 2070 0 2130 60
rect 4470 0 4530 60
rect 6870 0 6930 60
rect 9270 0 9330 60
rect 11670 0 11730 60
rect 14070 0 14130 60
rect 16470 0 16530 60
rect 18870 0 18930 60
rect 21270 0 21330 60
rect 23670 0 23730 60
rect 26070 0 26130 60
rect 28470 0 28530 60
rect 30870 0 30930 60
rect 33270 0 33330 60
rect 35670 0 35730 60
rect 38070 0 38130 60
<< metal4 >>
rect 0 8662 60 8722
rect 0 7846 60 7906
rect 0 468 60 528
use column_slice  column_slice_0
timestamp 1798022704
transform 1 0 0 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_1
timestamp 1798022704
transform 1 0 2400 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_2
timestamp 1798022704
transform 1 0 4800 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_3
timestamp 1798022704
transform 1 0 7200 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_4
timestamp 1798022704
transform 1 0 9600 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_5
timestamp 1798022704
transform 1 0 12000 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_6
timestamp 1798022704
transform 1 0 14400 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_7
timestamp 1798022704
transform 1 0 16800 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_8
timestamp 1798022704
transform 1 0 19200 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_9
timestamp 1798022704
transform 1 0 21600 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_10
timestamp 1798022704
transform 1 0 24000 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_11
timestamp 1798022704
transform 1 0 26400 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_12
timestamp 1798022704
transform 1 0 28800 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_13
timestamp 1798022704
transform 1 0 31200 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_14
timestamp 1798022704
transform 1 0 33600 0 1 0
box 0 0 2400 8846
use column_slice  column_slice_15
timestamp 1798022704
transform 1 0 36000 0 1 0
box 0 0 2400 8846
use column_strip16_wiring  column_strip16_wiring_0
timestamp 1798022704
transform 1 0 0 0 1 0
box -2718 560 38898 8722
use edge_left  edge_left_0
timestamp 1798022704
transform 1 0 -2092 0 1 6786
box -742 -3358 1932 2060
use edge_right  edge_right_0
timestamp 1798022704
transform 1 0 38560 0 1 752
box 0 -184 400 308
<< labels >>
rlabel metal3 140 8786 200 8846 0 COL[0]
port 1 nsew
rlabel metal2 1534 0 1594 60 0 RD[0]
port 2 nsew
rlabel metal3 2070 0 2130 60 0 RDB[0]
port 3 nsew
rlabel metal3 2540 8786 2600 8846 0 COL[1]
port 4 nsew
rlabel metal2 3934 0 3994 60 0 RD[1]
port 5 nsew
rlabel metal3 4470 0 4530 60 0 RDB[1]
port 6 nsew
rlabel metal3 4940 8786 5000 8846 0 COL[2]
port 7 nsew
rlabel metal2 6334 0 6394 60 0 RD[2]
port 8 nsew
rlabel metal3 6870 0 6930 60 0 RDB[2]
port 9 nsew
rlabel metal3 7340 8786 7400 8846 0 COL[3]
port 10 nsew
rlabel metal2 8734 0 8794 60 0 RD[3]
port 11 nsew
rlabel metal3 9270 0 9330 60 0 RDB[3]
port 12 nsew
rlabel metal3 9740 8786 9800 8846 0 COL[4]
port 13 nsew
rlabel metal2 11134 0 11194 60 0 RD[4]
port 14 nsew
rlabel metal3 11670 0 11730 60 0 RDB[4]
port 15 nsew
rlabel metal3 12140 8786 12200 8846 0 COL[5]
port 16 nsew
rlabel metal2 13534 0 13594 60 0 RD[5]
port 17 nsew
rlabel metal3 14070 0 14130 60 0 RDB[5]
port 18 nsew
rlabel metal3 14540 8786 14600 8846 0 COL[6]
port 19 nsew
rlabel metal2 15934 0 15994 60 0 RD[6]
port 20 nsew
rlabel metal3 16470 0 16530 60 0 RDB[6]
port 21 nsew
rlabel metal3 16940 8786 17000 8846 0 COL[7]
port 22 nsew
rlabel metal2 18334 0 18394 60 0 RD[7]
port 23 nsew
rlabel metal3 18870 0 18930 60 0 RDB[7]
port 24 nsew
rlabel metal3 19340 8786 19400 8846 0 COL[8]
port 25 nsew
rlabel metal2 20734 0 20794 60 0 RD[8]
port 26 nsew
rlabel metal3 21270 0 21330 60 0 RDB[8]
port 27 nsew
rlabel metal3 21740 8786 21800 8846 0 COL[9]
port 28 nsew
rlabel metal2 23134 0 23194 60 0 RD[9]
port 29 nsew
rlabel metal3 23670 0 23730 60 0 RDB[9]
port 30 nsew
rlabel metal3 24140 8786 24200 8846 0 COL[10]
port 31 nsew
rlabel metal2 25534 0 25594 60 0 RD[10]
port 32 nsew
rlabel metal3 26070 0 26130 60 0 RDB[10]
port 33 nsew
rlabel metal3 26540 8786 26600 8846 0 COL[11]
port 34 nsew
rlabel metal2 27934 0 27994 60 0 RD[11]
port 35 nsew
rlabel metal3 28470 0 28530 60 0 RDB[11]
port 36 nsew
rlabel metal3 28940 8786 29000 8846 0 COL[12]
port 37 nsew
rlabel metal2 30334 0 30394 60 0 RD[12]
port 38 nsew
rlabel metal3 30870 0 30930 60 0 RDB[12]
port 39 nsew
rlabel metal3 31340 8786 31400 8846 0 COL[13]
port 40 nsew
rlabel metal2 32734 0 32794 60 0 RD[13]
port 41 nsew
rlabel metal3 33270 0 33330 60 0 RDB[13]
port 42 nsew
rlabel metal3 33740 8786 33800 8846 0 COL[14]
port 43 nsew
rlabel metal2 35134 0 35194 60 0 RD[14]
port 44 nsew
rlabel metal3 35670 0 35730 60 0 RDB[14]
port 45 nsew
rlabel metal3 36140 8786 36200 8846 0 COL[15]
port 46 nsew
rlabel metal2 37534 0 37594 60 0 RD[15]
port 47 nsew
rlabel metal3 38070 0 38130 60 0 RDB[15]
port 48 nsew
rlabel metal4 0 468 60 528 0 OUT
port 49 nsew
rlabel metal4 0 8662 60 8722 0 VDD
port 50 nsew
rlabel metal4 0 7846 60 7906 0 VSS
port 51 nsew
rlabel metal2 -2122 8786 -2062 8846 0 IBIAS
port 52 nsew
rlabel metal2 -1667 3428 -1607 3488 0 SMP
port 53 nsew
<< end >>

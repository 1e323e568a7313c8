magic
tech ihp-sg13g2
timestamp 1798003119
<< checkpaint >>
rect -2417 5361 20200 5423
rect -2417 2056 20449 5361
rect -2359 1530 20449 2056
rect -2359 -716 20480 1530
rect -2359 -720 20449 -716
rect -1000 -1000 20200 -720
<< metal2 >>
rect -1061 4393 -1031 4423
rect 767 0 797 30
rect 1967 0 1997 30
rect 3167 0 3197 30
rect 4367 0 4397 30
rect 5567 0 5597 30
rect 6767 0 6797 30
rect 7967 0 7997 30
rect 9167 0 9197 30
rect 10367 0 10397 30
rect 11567 0 11597 30
rect 12767 0 12797 30
rect 13967 0 13997 30
rect 15167 0 15197 30
rect 16367 0 16397 30
rect 17567 0 17597 30
rect 18767 0 18797 30
<< metal3 >>
rect 70 4393 100 4423
rect 1270 4393 1300 4423
rect 2470 4393 2500 4423
rect 3670 4393 3700 4423
rect 4870 4393 4900 4423
rect 6070 4393 6100 4423
rect 7270 4393 7300 4423
rect 8470 4393 8500 4423
rect 9670 4393 9700 4423
rect 10870 4393 10900 4423
rect 12070 4393 12100 4423
rect 13270 4393 13300 4423
rect 14470 4393 14500 4423
rect 15670 4393 15700 4423
rect 16870 4393 16900 4423
rect 18070 4393 18100 4423
rect 1035 0 1065 30
rect 2235 0 2265 30
rect 3435 0 3465 30
rect 4635 0 4665 30
rect 5835 0 5865 30
rect 7035 0 7065 30
rect 8235 0 8265 30
rect 9435 0 9465 30
rect 10635 0 10665 30
rect 11835 0 11865 30
rect 13035 0 13065 30
rect 14235 0 14265 30
rect 15435 0 15465 30
rect 16635 0 16665 30
rect 17835 0 17865 30
rect 19035 0 19065 30
<< metal4 >>
rect 0 4331 30 4361
rect 0 4270 30 4300
rect 0 3985 30 4015
rect 0 3923 30 3953
rect 0 234 30 264
use column_slice  column_slice_0
timestamp 1798003119
transform 1 0 0 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_1
timestamp 1798003119
transform 1 0 1200 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_2
timestamp 1798003119
transform 1 0 2400 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_3
timestamp 1798003119
transform 1 0 3600 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_4
timestamp 1798003119
transform 1 0 4800 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_5
timestamp 1798003119
transform 1 0 6000 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_6
timestamp 1798003119
transform 1 0 7200 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_7
timestamp 1798003119
transform 1 0 8400 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_8
timestamp 1798003119
transform 1 0 9600 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_9
timestamp 1798003119
transform 1 0 10800 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_10
timestamp 1798003119
transform 1 0 12000 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_11
timestamp 1798003119
transform 1 0 13200 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_12
timestamp 1798003119
transform 1 0 14400 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_13
timestamp 1798003119
transform 1 0 15600 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_14
timestamp 1798003119
transform 1 0 16800 0 1 0
box 0 0 1200 4423
use column_slice  column_slice_15
timestamp 1798003119
transform 1 0 18000 0 1 0
box 0 0 1200 4423
use column_strip16_wiring  column_strip16_wiring_0
timestamp 1798003119
transform 1 0 0 0 1 0
box -1359 280 19449 4361
use edge_left  edge_left_0
timestamp 1798003119
transform 1 0 -1046 0 1 3393
box -371 -337 966 1030
use edge_right  edge_right_0
timestamp 1798003119
transform 1 0 19280 0 1 376
box 0 -92 200 154
<< labels >>
rlabel metal3 70 4393 100 4423 0 COL[0]
port 1 nsew
rlabel metal2 767 0 797 30 0 RD[0]
port 2 nsew
rlabel metal3 1035 0 1065 30 0 RDB[0]
port 3 nsew
rlabel metal3 1270 4393 1300 4423 0 COL[1]
port 4 nsew
rlabel metal2 1967 0 1997 30 0 RD[1]
port 5 nsew
rlabel metal3 2235 0 2265 30 0 RDB[1]
port 6 nsew
rlabel metal3 2470 4393 2500 4423 0 COL[2]
port 7 nsew
rlabel metal2 3167 0 3197 30 0 RD[2]
port 8 nsew
rlabel metal3 3435 0 3465 30 0 RDB[2]
port 9 nsew
rlabel metal3 3670 4393 3700 4423 0 COL[3]
port 10 nsew
rlabel metal2 4367 0 4397 30 0 RD[3]
port 11 nsew
rlabel metal3 4635 0 4665 30 0 RDB[3]
port 12 nsew
rlabel metal3 4870 4393 4900 4423 0 COL[4]
port 13 nsew
rlabel metal2 5567 0 5597 30 0 RD[4]
port 14 nsew
rlabel metal3 5835 0 5865 30 0 RDB[4]
port 15 nsew
rlabel metal3 6070 4393 6100 4423 0 COL[5]
port 16 nsew
rlabel metal2 6767 0 6797 30 0 RD[5]
port 17 nsew
rlabel metal3 7035 0 7065 30 0 RDB[5]
port 18 nsew
rlabel metal3 7270 4393 7300 4423 0 COL[6]
port 19 nsew
rlabel metal2 7967 0 7997 30 0 RD[6]
port 20 nsew
rlabel metal3 8235 0 8265 30 0 RDB[6]
port 21 nsew
rlabel metal3 8470 4393 8500 4423 0 COL[7]
port 22 nsew
rlabel metal2 9167 0 9197 30 0 RD[7]
port 23 nsew
rlabel metal3 9435 0 9465 30 0 RDB[7]
port 24 nsew
rlabel metal3 9670 4393 9700 4423 0 COL[8]
port 25 nsew
rlabel metal2 10367 0 10397 30 0 RD[8]
port 26 nsew
rlabel metal3 10635 0 10665 30 0 RDB[8]
port 27 nsew
rlabel metal3 10870 4393 10900 4423 0 COL[9]
port 28 nsew
rlabel metal2 11567 0 11597 30 0 RD[9]
port 29 nsew
rlabel metal3 11835 0 11865 30 0 RDB[9]
port 30 nsew
rlabel metal3 12070 4393 12100 4423 0 COL[10]
port 31 nsew
rlabel metal2 12767 0 12797 30 0 RD[10]
port 32 nsew
rlabel metal3 13035 0 13065 30 0 RDB[10]
port 33 nsew
rlabel metal3 13270 4393 13300 4423 0 COL[11]
port 34 nsew
rlabel metal2 13967 0 13997 30 0 RD[11]
port 35 nsew
rlabel metal3 14235 0 14265 30 0 RDB[11]
port 36 nsew
rlabel metal3 14470 4393 14500 4423 0 COL[12]
port 37 nsew
rlabel metal2 15167 0 15197 30 0 RD[12]
port 38 nsew
rlabel metal3 15435 0 15465 30 0 RDB[12]
port 39 nsew
rlabel metal3 15670 4393 15700 4423 0 COL[13]
port 40 nsew
rlabel metal2 16367 0 16397 30 0 RD[13]
port 41 nsew
rlabel metal3 16635 0 16665 30 0 RDB[13]
port 42 nsew
rlabel metal3 16870 4393 16900 4423 0 COL[14]
port 43 nsew
rlabel metal2 17567 0 17597 30 0 RD[14]
port 44 nsew
rlabel metal3 17835 0 17865 30 0 RDB[14]
port 45 nsew
rlabel metal3 18070 4393 18100 4423 0 COL[15]
port 46 nsew
rlabel metal2 18767 0 18797 30 0 RD[15]
port 47 nsew
rlabel metal3 19035 0 19065 30 0 RDB[15]
port 48 nsew
rlabel metal4 0 234 30 264 0 OUT
port 49 nsew
rlabel metal4 0 3985 30 4015 0 SMP
port 50 nsew
rlabel metal4 0 4270 30 4300 0 SMPB
port 51 nsew
rlabel metal4 0 4331 30 4361 0 VDD
port 52 nsew
rlabel metal4 0 3923 30 3953 0 VSS
port 53 nsew
rlabel metal2 -1061 4393 -1031 4423 0 IBIAS
port 54 nsew
<< end >>

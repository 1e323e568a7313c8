magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798075082
<< checkpaint >>
rect -2000 8472 9296 8532
rect -5078 8246 9296 8472
rect -5340 8236 9296 8246
rect -5358 7724 9296 8236
rect -5358 4196 9336 7724
rect -5340 1448 9336 4196
rect -5358 -2092 9336 1448
rect -5358 -2592 9296 -2092
rect -5340 -2602 9296 -2592
rect -5120 -3064 9296 -2602
rect -2000 -3178 9296 -3064
<< metal2 >>
rect 670 6472 710 6532
rect 1114 6472 1154 6532
rect 2494 6472 2534 6532
rect 2938 6472 2978 6532
rect 4318 6472 4358 6532
rect 4762 6472 4802 6532
rect 6142 6472 6182 6532
rect 6586 6472 6626 6532
rect -3070 6468 -3010 6472
rect -3070 6428 -3060 6468
rect -3020 6428 -3010 6468
rect -3340 6236 -3300 6246
rect -3340 -552 -3300 6196
rect -3070 5632 -3010 6428
rect -2960 5942 -2900 5946
rect -2960 5902 -2950 5942
rect -2910 5902 -2900 5942
rect -2960 5632 -2900 5902
rect 292 5572 332 5832
rect 550 5572 590 5832
rect 808 5572 848 5832
rect 976 5572 1016 5832
rect 1234 5572 1274 5832
rect 1492 5572 1532 5832
rect 2116 5572 2156 5832
rect 2374 5572 2414 5832
rect 2632 5572 2672 5832
rect 2800 5572 2840 5832
rect 3058 5572 3098 5832
rect 3316 5572 3356 5832
rect 3940 5572 3980 5832
rect 4198 5572 4238 5832
rect 4456 5572 4496 5832
rect 4624 5572 4664 5832
rect 4882 5572 4922 5832
rect 5140 5572 5180 5832
rect 5764 5572 5804 5832
rect 6022 5572 6062 5832
rect 6280 5572 6320 5832
rect 6448 5572 6488 5832
rect 6706 5572 6746 5832
rect 6964 5572 7004 5832
rect -120 -40 -80 -30
rect -220 -136 -180 -126
rect -320 -220 -280 -210
rect -3340 -602 -3300 -592
rect -520 -556 -480 -546
rect -520 -998 -480 -596
rect -320 -709 -280 -260
rect -320 -759 -280 -749
rect -220 -811 -180 -176
rect -220 -861 -180 -851
rect -120 -964 -80 -80
rect 124 -200 164 60
rect 550 -200 590 60
rect 1234 -200 1274 60
rect 1660 -200 1700 60
rect 1948 -200 1988 60
rect 2374 -200 2414 60
rect 3058 -200 3098 60
rect 3484 -200 3524 60
rect 3772 -200 3812 60
rect 4198 -200 4238 60
rect 4882 -200 4922 60
rect 5308 -200 5348 60
rect 5596 -200 5636 60
rect 6022 -200 6062 60
rect 6706 -200 6746 60
rect 7132 -200 7172 60
rect -120 -1014 -80 -1004
rect -520 -1048 -480 -1038
rect 172 -1178 212 -1118
rect 1612 -1178 1652 -1118
rect 1996 -1178 2036 -1118
rect 3436 -1178 3476 -1118
rect 3820 -1178 3860 -1118
rect 5260 -1178 5300 -1118
rect 5644 -1178 5684 -1118
rect 7084 -1178 7124 -1118
<< via2 >>
rect -3060 6428 -3020 6468
rect -3340 6196 -3300 6236
rect -2950 5902 -2910 5942
rect -120 -80 -80 -40
rect -220 -176 -180 -136
rect -320 -260 -280 -220
rect -3340 -592 -3300 -552
rect -520 -596 -480 -556
rect -320 -749 -280 -709
rect -220 -851 -180 -811
rect -520 -1038 -480 -998
rect -120 -1004 -80 -964
<< metal3 >>
rect -3078 6468 60 6472
rect -3078 6428 -3060 6468
rect -3020 6428 60 6468
rect -3078 6424 60 6428
rect -3358 6196 -3340 6236
rect -3300 6196 60 6236
rect -2968 5942 60 5946
rect -2968 5902 -2950 5942
rect -2910 5902 60 5942
rect -2968 5898 60 5902
rect -600 5436 60 5476
rect -3120 5348 -3060 5388
rect -600 5348 60 5388
rect -3120 5172 -3060 5212
rect -600 5172 60 5212
rect -600 5084 60 5124
rect -600 4732 60 4772
rect -3120 4644 -3060 4684
rect -600 4644 60 4684
rect -3120 4468 -3060 4508
rect -600 4468 60 4508
rect -600 4380 60 4420
rect -600 4028 60 4068
rect -3120 3940 -3060 3980
rect -600 3940 60 3980
rect -3120 3764 -3060 3804
rect -600 3764 60 3804
rect -600 3676 60 3716
rect -600 3324 60 3364
rect -3120 3236 -3060 3276
rect -600 3236 60 3276
rect -3120 3060 -3060 3100
rect -600 3060 60 3100
rect -600 2972 60 3012
rect -600 2620 60 2660
rect -3120 2532 -3060 2572
rect -600 2532 60 2572
rect -3120 2356 -3060 2396
rect -600 2356 60 2396
rect -600 2268 60 2308
rect -600 1916 60 1956
rect -3120 1828 -3060 1868
rect -600 1828 60 1868
rect -3120 1652 -3060 1692
rect -600 1652 60 1692
rect -600 1564 60 1604
rect -600 1212 60 1252
rect -3120 1124 -3060 1164
rect -600 1124 60 1164
rect -3120 948 -3060 988
rect -600 948 60 988
rect -600 860 60 900
rect -600 508 60 548
rect -3120 420 -3060 460
rect -600 420 60 460
rect -3120 244 -3060 284
rect -600 244 60 284
rect -600 156 60 196
rect -660 -40 -62 -30
rect -660 -80 -120 -40
rect -80 -80 -62 -40
rect -660 -90 -62 -80
rect -600 -176 -220 -136
rect -180 -176 -162 -136
rect -600 -260 -320 -220
rect -280 -260 -262 -220
rect -420 -464 60 -424
rect -420 -470 -380 -464
rect -3120 -510 -3060 -470
rect -600 -510 -380 -470
rect -3358 -592 -3340 -552
rect -3300 -592 -3060 -552
rect -538 -596 -520 -556
rect -480 -596 60 -556
rect -338 -749 -320 -709
rect -280 -749 60 -709
rect -238 -851 -220 -811
rect -180 -851 60 -811
rect -138 -964 60 -960
rect -660 -998 -462 -988
rect -660 -1038 -520 -998
rect -480 -1038 -462 -998
rect -138 -1004 -120 -964
rect -80 -1004 60 -964
rect -138 -1008 60 -1004
rect -660 -1048 -462 -1038
<< via3 >>
rect 384 6428 424 6468
rect 1400 6428 1440 6468
rect 2208 6428 2248 6468
rect 3224 6428 3264 6468
rect 4032 6428 4072 6468
rect 5048 6428 5088 6468
rect 5856 6428 5896 6468
rect 6872 6428 6912 6468
rect 384 -1004 424 -964
rect 1400 -1004 1440 -964
rect 2208 -1004 2248 -964
rect 3224 -1004 3264 -964
rect 4032 -1004 4072 -964
rect 5048 -1004 5088 -964
rect 5856 -1004 5896 -964
rect 6872 -1004 6912 -964
<< metal4 >>
rect 384 6468 424 6478
rect 384 5572 424 6428
rect 1400 6468 1440 6478
rect 1400 5572 1440 6428
rect 2208 6468 2248 6478
rect 2208 5572 2248 6428
rect 3224 6468 3264 6478
rect 3224 5572 3264 6428
rect 4032 6468 4072 6478
rect 4032 5572 4072 6428
rect 5048 6468 5088 6478
rect 5048 5572 5088 6428
rect 5856 6468 5896 6478
rect 5856 5572 5896 6428
rect 6872 6468 6912 6478
rect 6872 5572 6912 6428
rect 384 -964 424 60
rect 384 -1014 424 -1004
rect 1400 -964 1440 60
rect 1400 -1014 1440 -1004
rect 2208 -964 2248 60
rect 2208 -1014 2248 -1004
rect 3224 -964 3264 60
rect 3224 -1014 3264 -1004
rect 4032 -964 4072 60
rect 4032 -1014 4072 -1004
rect 5048 -964 5088 60
rect 5048 -1014 5088 -1004
rect 5856 -964 5896 60
rect 5856 -1014 5896 -1004
rect 6872 -964 6912 60
rect 6872 -1014 6912 -1004
use lb_array  lb_array_0
timestamp 1798075082
transform 1 0 0 0 1 0
box -40 -92 7336 5724
use lb_control  lb_control_0
timestamp 1798075082
transform 1 0 -3120 0 1 -1064
box 0 0 2520 1064
use rbl_precharge  rbl_precharge_0
timestamp 1798075082
transform 1 0 0 0 1 -484
box 0 0 912 284
use rbl_precharge  rbl_precharge_1
timestamp 1798075082
transform -1 0 1824 0 1 -484
box 0 0 912 284
use rbl_precharge  rbl_precharge_2
timestamp 1798075082
transform 1 0 1824 0 1 -484
box 0 0 912 284
use rbl_precharge  rbl_precharge_3
timestamp 1798075082
transform -1 0 3648 0 1 -484
box 0 0 912 284
use rbl_precharge  rbl_precharge_4
timestamp 1798075082
transform 1 0 3648 0 1 -484
box 0 0 912 284
use rbl_precharge  rbl_precharge_5
timestamp 1798075082
transform -1 0 5472 0 1 -484
box 0 0 912 284
use rbl_precharge  rbl_precharge_6
timestamp 1798075082
transform 1 0 5472 0 1 -484
box 0 0 912 284
use rbl_precharge  rbl_precharge_7
timestamp 1798075082
transform -1 0 7296 0 1 -484
box 0 0 912 284
use read_buffer  read_buffer_0
timestamp 1798075082
transform 1 0 0 0 1 -1178
box 0 0 912 694
use read_buffer  read_buffer_1
timestamp 1798075082
transform -1 0 1824 0 1 -1178
box 0 0 912 694
use read_buffer  read_buffer_2
timestamp 1798075082
transform 1 0 1824 0 1 -1178
box 0 0 912 694
use read_buffer  read_buffer_3
timestamp 1798075082
transform -1 0 3648 0 1 -1178
box 0 0 912 694
use read_buffer  read_buffer_4
timestamp 1798075082
transform 1 0 3648 0 1 -1178
box 0 0 912 694
use read_buffer  read_buffer_5
timestamp 1798075082
transform -1 0 5472 0 1 -1178
box 0 0 912 694
use read_buffer  read_buffer_6
timestamp 1798075082
transform 1 0 5472 0 1 -1178
box 0 0 912 694
use read_buffer  read_buffer_7
timestamp 1798075082
transform -1 0 7296 0 1 -1178
box 0 0 912 694
use wl_driver  wl_driver_0
timestamp 1798075082
transform 1 0 -3120 0 1 0
box 0 -46 2520 750
use wl_driver  wl_driver_1
timestamp 1798075082
transform 1 0 -3120 0 -1 1408
box 0 -46 2520 750
use wl_driver  wl_driver_2
timestamp 1798075082
transform 1 0 -3120 0 1 1408
box 0 -46 2520 750
use wl_driver  wl_driver_3
timestamp 1798075082
transform 1 0 -3120 0 -1 2816
box 0 -46 2520 750
use wl_driver  wl_driver_4
timestamp 1798075082
transform 1 0 -3120 0 1 2816
box 0 -46 2520 750
use wl_driver  wl_driver_5
timestamp 1798075082
transform 1 0 -3120 0 -1 4224
box 0 -46 2520 750
use wl_driver  wl_driver_6
timestamp 1798075082
transform 1 0 -3120 0 1 4224
box 0 -46 2520 750
use wl_driver  wl_driver_7
timestamp 1798075082
transform 1 0 -3120 0 -1 5632
box 0 -46 2520 750
use write_driver  write_driver_0
timestamp 1798075082
transform 1 0 0 0 1 5832
box 0 0 912 700
use write_driver  write_driver_1
timestamp 1798075082
transform -1 0 1824 0 1 5832
box 0 0 912 700
use write_driver  write_driver_2
timestamp 1798075082
transform 1 0 1824 0 1 5832
box 0 0 912 700
use write_driver  write_driver_3
timestamp 1798075082
transform -1 0 3648 0 1 5832
box 0 0 912 700
use write_driver  write_driver_4
timestamp 1798075082
transform 1 0 3648 0 1 5832
box 0 0 912 700
use write_driver  write_driver_5
timestamp 1798075082
transform -1 0 5472 0 1 5832
box 0 0 912 700
use write_driver  write_driver_6
timestamp 1798075082
transform 1 0 5472 0 1 5832
box 0 0 912 700
use write_driver  write_driver_7
timestamp 1798075082
transform -1 0 7296 0 1 5832
box 0 0 912 700
<< labels >>
rlabel metal3 -3120 244 -3060 284 0 SEL[0]
port 1 nsew
rlabel metal3 -3120 420 -3060 460 0 SEL[1]
port 2 nsew
rlabel metal3 -3120 1124 -3060 1164 0 SEL[3]
port 3 nsew
rlabel metal3 -3120 948 -3060 988 0 SEL[2]
port 4 nsew
rlabel metal3 -3120 1652 -3060 1692 0 SEL[4]
port 5 nsew
rlabel metal3 -3120 1828 -3060 1868 0 SEL[5]
port 6 nsew
rlabel metal3 -3120 2532 -3060 2572 0 SEL[7]
port 7 nsew
rlabel metal3 -3120 2356 -3060 2396 0 SEL[6]
port 8 nsew
rlabel metal3 -3120 3060 -3060 3100 0 SEL[8]
port 9 nsew
rlabel metal3 -3120 3236 -3060 3276 0 SEL[9]
port 10 nsew
rlabel metal3 -3120 3940 -3060 3980 0 SEL[11]
port 11 nsew
rlabel metal3 -3120 3764 -3060 3804 0 SEL[10]
port 12 nsew
rlabel metal3 -3120 4468 -3060 4508 0 SEL[12]
port 13 nsew
rlabel metal3 -3120 4644 -3060 4684 0 SEL[13]
port 14 nsew
rlabel metal3 -3120 5348 -3060 5388 0 SEL[15]
port 15 nsew
rlabel metal3 -3120 5172 -3060 5212 0 SEL[14]
port 16 nsew
rlabel metal3 -3120 -510 -3060 -470 0 CLK
port 17 nsew
rlabel metal3 -3120 -592 -3060 -552 0 WE
port 18 nsew
rlabel metal3 -660 -1048 -600 -988 0 VDD
port 19 nsew
rlabel metal3 -660 -90 -600 -30 0 VSS
port 20 nsew
rlabel metal2 670 6472 710 6532 0 D[0]
port 21 nsew
rlabel metal2 172 -1178 212 -1118 0 Q[0]
port 22 nsew
rlabel metal2 1114 6472 1154 6532 0 D[1]
port 23 nsew
rlabel metal2 1612 -1178 1652 -1118 0 Q[1]
port 24 nsew
rlabel metal2 2494 6472 2534 6532 0 D[2]
port 25 nsew
rlabel metal2 1996 -1178 2036 -1118 0 Q[2]
port 26 nsew
rlabel metal2 2938 6472 2978 6532 0 D[3]
port 27 nsew
rlabel metal2 3436 -1178 3476 -1118 0 Q[3]
port 28 nsew
rlabel metal2 4318 6472 4358 6532 0 D[4]
port 29 nsew
rlabel metal2 3820 -1178 3860 -1118 0 Q[4]
port 30 nsew
rlabel metal2 4762 6472 4802 6532 0 D[5]
port 31 nsew
rlabel metal2 5260 -1178 5300 -1118 0 Q[5]
port 32 nsew
rlabel metal2 6142 6472 6182 6532 0 D[6]
port 33 nsew
rlabel metal2 5644 -1178 5684 -1118 0 Q[6]
port 34 nsew
rlabel metal2 6586 6472 6626 6532 0 D[7]
port 35 nsew
rlabel metal2 7084 -1178 7124 -1118 0 Q[7]
port 36 nsew
<< end >>

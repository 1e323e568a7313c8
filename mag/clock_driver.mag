magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798021257
<< checkpaint >>
rect -2237 -2000 4157 3784
rect -798 -2008 3278 -2000
<< nwell >>
rect -237 956 2157 1784
<< hvpsubdiff >>
rect -237 46 2157 60
rect -237 14 -223 46
rect 2143 14 2157 46
rect -237 0 2157 14
<< hvnsubdiff >>
rect -113 1646 2033 1660
rect -113 1614 -99 1646
rect 2019 1614 2033 1646
rect -113 1600 2033 1614
<< hvpsubdiffcont >>
rect -223 14 2143 46
<< hvnsubdiffcont >>
rect -99 1614 2019 1646
<< metal1 >>
rect -237 1650 2157 1660
rect -237 1646 1620 1650
rect 1660 1646 2157 1650
rect -237 1614 -99 1646
rect 2019 1614 2157 1646
rect -237 1610 1620 1614
rect 1660 1610 2157 1614
rect -237 1600 2157 1610
rect 52 1094 104 1600
rect 532 1094 584 1600
rect 1012 1094 1064 1600
rect 1816 1094 1868 1600
rect 1210 1036 1440 1046
rect -21 710 21 1036
rect 459 850 501 1036
rect 459 840 630 850
rect 459 800 580 840
rect 620 800 630 840
rect 459 790 630 800
rect -21 700 150 710
rect -21 660 100 700
rect 140 660 150 700
rect -21 650 150 660
rect -21 524 21 650
rect 459 524 501 790
rect 939 710 981 1036
rect 1210 996 1220 1036
rect 1260 996 1440 1036
rect 1210 986 1440 996
rect 1899 850 1941 1036
rect 1770 840 1941 850
rect 1770 800 1780 840
rect 1820 800 1941 840
rect 1770 790 1941 800
rect 939 700 1110 710
rect 939 660 1060 700
rect 1100 660 1110 700
rect 939 650 1110 660
rect 939 524 981 650
rect 1440 564 1670 574
rect 1440 524 1620 564
rect 1660 524 1670 564
rect 1899 524 1941 790
rect 1440 514 1670 524
rect 57 60 109 466
rect 537 60 589 466
rect 1017 60 1069 466
rect 1811 60 1863 466
rect -237 50 2157 60
rect -237 46 1220 50
rect 1260 46 2157 50
rect -237 14 -223 46
rect 2143 14 2157 46
rect -237 10 1220 14
rect 1260 10 2157 14
rect -237 0 2157 10
<< via1 >>
rect 1620 1646 1660 1650
rect 1620 1614 1660 1646
rect 1620 1610 1660 1614
rect -98 1104 -58 1144
rect 382 1104 422 1144
rect 862 1104 902 1144
rect 1342 1104 1382 1144
rect 1498 1104 1538 1144
rect 1978 1104 2018 1144
rect 580 800 620 840
rect 100 660 140 700
rect 1220 996 1260 1036
rect 1780 800 1820 840
rect 1060 660 1100 700
rect 1620 524 1660 564
rect -103 416 -63 456
rect 377 416 417 456
rect 857 416 897 456
rect 1337 416 1377 456
rect 1503 416 1543 456
rect 1983 416 2023 456
rect 1220 46 1260 50
rect 1220 14 1260 46
rect 1220 10 1260 14
<< metal2 >>
rect 1602 1650 1678 1668
rect 1602 1610 1620 1650
rect 1660 1610 1678 1650
rect 1602 1592 1678 1610
rect -108 1144 -48 1154
rect -108 1104 -98 1144
rect -58 1104 -48 1144
rect -108 858 -48 1104
rect 372 1144 432 1154
rect 372 1104 382 1144
rect 422 1104 432 1144
rect -116 840 -40 858
rect -116 800 -98 840
rect -58 800 -40 840
rect -116 782 -40 800
rect -108 466 -48 782
rect 372 710 432 1104
rect 852 1144 912 1154
rect 852 1104 862 1144
rect 902 1104 912 1144
rect 852 850 912 1104
rect 1332 1144 1392 1154
rect 1332 1104 1342 1144
rect 1382 1104 1392 1144
rect 1202 1036 1278 1054
rect 1202 996 1220 1036
rect 1260 996 1278 1036
rect 1202 978 1278 996
rect 1332 850 1392 1104
rect 570 840 1392 850
rect 570 800 580 840
rect 620 800 1392 840
rect 570 790 1392 800
rect 90 700 432 710
rect 90 660 100 700
rect 140 660 432 700
rect 90 650 432 660
rect 372 466 432 650
rect 852 466 912 790
rect -113 456 -48 466
rect -113 416 -103 456
rect -63 416 -48 456
rect -113 406 -48 416
rect 367 456 432 466
rect 367 416 377 456
rect 417 416 432 456
rect 367 406 432 416
rect 847 456 912 466
rect 847 416 857 456
rect 897 416 912 456
rect 847 406 912 416
rect 1050 700 1110 710
rect 1050 660 1060 700
rect 1100 660 1110 700
rect 1050 0 1110 660
rect 1332 466 1392 790
rect 1327 456 1392 466
rect 1327 416 1337 456
rect 1377 416 1392 456
rect 1327 406 1392 416
rect 1488 1144 1548 1154
rect 1488 1104 1498 1144
rect 1538 1104 1548 1144
rect 1488 850 1548 1104
rect 1968 1144 2028 1154
rect 1968 1104 1978 1144
rect 2018 1104 2028 1144
rect 1968 858 2028 1104
rect 1488 840 1830 850
rect 1488 800 1780 840
rect 1820 800 1830 840
rect 1488 790 1830 800
rect 1960 840 2036 858
rect 1960 800 1978 840
rect 2018 800 2036 840
rect 1488 466 1548 790
rect 1960 782 2036 800
rect 1602 564 1678 582
rect 1602 524 1620 564
rect 1660 524 1678 564
rect 1602 506 1678 524
rect 1968 466 2028 782
rect 1488 456 1553 466
rect 1488 416 1503 456
rect 1543 416 1553 456
rect 1488 406 1553 416
rect 1968 456 2033 466
rect 1968 416 1983 456
rect 2023 416 2033 456
rect 1968 406 2033 416
rect 1202 50 1278 68
rect 1202 10 1220 50
rect 1260 10 1278 50
rect 1202 -8 1278 10
<< via2 >>
rect 1620 1610 1660 1650
rect -98 800 -58 840
rect 1220 996 1260 1036
rect 1978 800 2018 840
rect 1620 524 1660 564
rect 1220 10 1260 50
<< metal3 >>
rect -108 858 -48 1784
rect 1602 1650 1678 1668
rect 1602 1610 1620 1650
rect 1660 1610 1678 1650
rect 1602 1592 1678 1610
rect 1202 1036 1278 1054
rect 1202 996 1220 1036
rect 1260 996 1278 1036
rect 1202 978 1278 996
rect -116 840 -40 858
rect -116 800 -98 840
rect -58 800 -40 840
rect -116 782 -40 800
rect 1210 68 1270 978
rect 1610 582 1670 1592
rect 1968 858 2028 1784
rect 1960 840 2036 858
rect 1960 800 1978 840
rect 2018 800 2036 840
rect 1960 782 2036 800
rect 1602 564 1678 582
rect 1602 524 1620 564
rect 1660 524 1678 564
rect 1602 506 1678 524
rect 1202 50 1278 68
rect 1202 10 1220 50
rect 1260 10 1278 50
rect 1202 -8 1278 10
use clock_driver_delay_n  clock_driver_delay_n_0
timestamp 1798021257
transform 1 0 480 0 1 449
box -113 -105 113 105
use clock_driver_delay_p  clock_driver_delay_p_0
timestamp 1798021257
transform 1 0 480 0 1 1161
box -232 -205 232 243
use clock_driver_input_n  clock_driver_input_n_0
timestamp 1798021257
transform 1 0 960 0 1 399
box -113 -155 113 155
use clock_driver_input_p  clock_driver_input_p_0
timestamp 1798021257
transform 1 0 960 0 1 1261
box -232 -305 232 343
use clock_driver_pass_n  clock_driver_pass_n_0
timestamp 1798021257
transform 1 0 1440 0 1 399
box -113 -155 113 155
use clock_driver_pass_p  clock_driver_pass_p_0
timestamp 1798021257
transform 1 0 1440 0 1 1111
box -232 -155 232 193
use clock_driver_smp_n  clock_driver_smp_n_0
timestamp 1798021257
transform 1 0 1920 0 1 349
box -113 -205 113 205
use clock_driver_smp_p  clock_driver_smp_p_0
timestamp 1798021257
transform 1 0 1920 0 1 1261
box -232 -305 232 343
use clock_driver_smpb_n  clock_driver_smpb_n_0
timestamp 1798021257
transform 1 0 0 0 1 399
box -113 -155 113 155
use clock_driver_smpb_p  clock_driver_smpb_p_0
timestamp 1798021257
transform 1 0 0 0 1 1261
box -232 -305 232 343
<< labels >>
rlabel metal2 1050 0 1110 60 0 SMP
port 1 nsew
rlabel metal3 -108 1724 -48 1784 0 SMPB_OUT
port 2 nsew
rlabel metal3 1968 1724 2028 1784 0 SMP_OUT
port 3 nsew
rlabel metal1 -237 1600 -177 1660 0 VDD
port 4 nsew
rlabel metal1 -237 0 -177 60 0 VSS
port 5 nsew
<< end >>

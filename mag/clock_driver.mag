magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2237 -2000 3197 4284
<< nwell >>
rect -237 856 1197 2284
<< hvpsubdiff >>
rect -237 46 1197 60
rect -237 14 -223 46
rect 1183 14 1197 46
rect -237 0 1197 14
<< hvnsubdiff >>
rect -113 2146 1073 2160
rect -113 2114 -99 2146
rect 1059 2114 1073 2146
rect -113 2100 1073 2114
<< hvpsubdiffcont >>
rect -223 14 1183 46
<< hvnsubdiffcont >>
rect -99 2114 1059 2146
<< metal1 >>
rect -237 2146 1197 2160
rect -237 2114 -99 2146
rect 1059 2114 1197 2146
rect -237 2100 1197 2114
rect -104 994 -52 2100
rect 376 994 428 2100
rect 856 994 908 2100
rect -21 610 21 936
rect 459 610 501 936
rect 939 610 981 936
rect -150 600 21 610
rect -150 560 -140 600
rect -100 560 21 600
rect -150 550 21 560
rect 330 600 501 610
rect 330 560 340 600
rect 380 560 501 600
rect 330 550 501 560
rect 810 600 981 610
rect 810 560 820 600
rect 860 560 981 600
rect 810 550 981 560
rect -21 424 21 550
rect 459 424 501 550
rect 939 424 981 550
rect -109 60 -57 366
rect 371 60 423 366
rect 851 60 903 366
rect -237 46 1197 60
rect -237 14 -223 46
rect 1183 14 1197 46
rect -237 0 1197 14
<< via1 >>
rect 58 1004 98 1044
rect 538 1004 578 1044
rect 1018 1004 1058 1044
rect -140 560 -100 600
rect 340 560 380 600
rect 820 560 860 600
rect 63 316 103 356
rect 543 316 583 356
rect 1023 316 1063 356
<< metal2 >>
rect 48 1044 108 1054
rect 48 1004 58 1044
rect 98 1004 108 1044
rect 48 610 108 1004
rect 528 1044 588 1054
rect 528 1004 538 1044
rect 578 1004 588 1044
rect 528 758 588 1004
rect 1008 1044 1068 1054
rect 1008 1004 1018 1044
rect 1058 1004 1068 1044
rect 1008 758 1068 1004
rect 520 740 596 758
rect 520 700 538 740
rect 578 700 596 740
rect 520 682 596 700
rect 1000 740 1076 758
rect 1000 700 1018 740
rect 1058 700 1076 740
rect 1000 682 1076 700
rect 528 610 588 682
rect -150 600 -90 610
rect -150 560 -140 600
rect -100 560 -90 600
rect -150 0 -90 560
rect 48 600 390 610
rect 48 560 340 600
rect 380 560 390 600
rect 48 550 390 560
rect 528 600 870 610
rect 528 560 820 600
rect 860 560 870 600
rect 528 550 870 560
rect 48 366 108 550
rect 528 366 588 550
rect 1008 366 1068 682
rect 48 356 113 366
rect 48 316 63 356
rect 103 316 113 356
rect 48 306 113 316
rect 528 356 593 366
rect 528 316 543 356
rect 583 316 593 356
rect 528 306 593 316
rect 1008 356 1073 366
rect 1008 316 1023 356
rect 1063 316 1073 356
rect 1008 306 1073 316
<< via2 >>
rect 538 700 578 740
rect 1018 700 1058 740
<< metal3 >>
rect 528 758 588 2284
rect 1008 758 1068 2284
rect 520 740 596 758
rect 520 700 538 740
rect 578 700 596 740
rect 520 682 596 700
rect 1000 740 1076 758
rect 1000 700 1018 740
rect 1058 700 1076 740
rect 1000 682 1076 700
use clock_driver_input_n  clock_driver_input_n_0
timestamp 1798057483
transform 1 0 0 0 1 299
box -113 -155 113 155
use clock_driver_input_p  clock_driver_input_p_0
timestamp 1798057483
transform 1 0 0 0 1 1161
box -232 -305 232 343
use clock_driver_smp_n  clock_driver_smp_n_0
timestamp 1798057483
transform 1 0 480 0 1 319
box -113 -135 113 135
use clock_driver_smp_p  clock_driver_smp_p_0
timestamp 1798057483
transform 1 0 480 0 1 1081
box -232 -225 232 263
use clock_driver_smpb_n  clock_driver_smpb_n_0
timestamp 1798057483
transform 1 0 960 0 1 319
box -113 -135 113 135
use clock_driver_smpb_p  clock_driver_smpb_p_0
timestamp 1798057483
transform 1 0 960 0 1 1461
box -232 -605 232 643
<< labels >>
rlabel metal2 -150 0 -90 60 0 SMP
port 1 nsew
rlabel metal3 528 2224 588 2284 0 SMP_OUT
port 2 nsew
rlabel metal3 1008 2224 1068 2284 0 SMPB_OUT
port 3 nsew
rlabel metal1 -237 2100 -177 2160 0 VDD
port 4 nsew
rlabel metal1 -237 0 -177 60 0 VSS
port 5 nsew
<< end >>

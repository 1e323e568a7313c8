magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2000 2532 2784 2648
rect -2604 -4912 3124 2532
<< nwell >>
rect -604 -2912 1124 532
<< hvnsubdiff >>
rect -480 394 1000 408
rect -480 362 -466 394
rect 986 362 1000 394
rect -480 348 1000 362
rect -480 326 -420 348
rect -480 -2706 -466 326
rect -434 -2706 -420 326
rect -480 -2728 -420 -2706
rect 940 326 1000 348
rect 940 -2706 954 326
rect 986 -2706 1000 326
rect 940 -2728 1000 -2706
rect -480 -2742 1000 -2728
rect -480 -2774 -466 -2742
rect 986 -2774 1000 -2742
rect -480 -2788 1000 -2774
<< hvnsubdiffcont >>
rect -466 362 986 394
rect -466 -2706 -434 326
rect 954 -2706 986 326
rect -466 -2774 986 -2742
<< metal1 >>
rect -480 394 1000 408
rect -480 362 -466 394
rect 986 362 1000 394
rect -480 348 1000 362
rect -480 326 -420 348
rect -480 -2706 -466 326
rect -434 30 -420 326
rect -186 258 706 348
rect -186 238 240 258
rect 186 218 240 238
rect 280 238 706 258
rect 940 326 1000 348
rect 280 218 334 238
rect 186 212 334 218
rect 940 30 954 326
rect -434 -30 -228 30
rect 748 -30 954 30
rect -434 -2350 -420 -30
rect -274 -456 -214 -446
rect -274 -496 -264 -456
rect -224 -496 -214 -456
rect -274 -506 -214 -496
rect 748 -456 900 -446
rect 748 -496 850 -456
rect 890 -496 900 -456
rect 748 -506 900 -496
rect 186 -694 334 -688
rect 186 -734 240 -694
rect 280 -734 334 -694
rect 186 -740 334 -734
rect -380 -932 -228 -922
rect -380 -972 -370 -932
rect -330 -972 -228 -932
rect -380 -982 -228 -972
rect 734 -932 794 -922
rect 734 -972 744 -932
rect 784 -972 794 -932
rect 734 -982 794 -972
rect -380 -1408 -228 -1398
rect -380 -1448 -370 -1408
rect -330 -1448 -228 -1408
rect -380 -1458 -228 -1448
rect 734 -1408 794 -1398
rect 734 -1448 744 -1408
rect 784 -1448 794 -1408
rect 734 -1458 794 -1448
rect 186 -1646 334 -1640
rect 186 -1686 240 -1646
rect 280 -1686 334 -1646
rect 186 -1692 334 -1686
rect -274 -1884 -214 -1874
rect -274 -1924 -264 -1884
rect -224 -1924 -214 -1884
rect -274 -1934 -214 -1924
rect 748 -1884 900 -1874
rect 748 -1924 850 -1884
rect 890 -1924 900 -1884
rect 748 -1934 900 -1924
rect 940 -2350 954 -30
rect -434 -2410 -228 -2350
rect 748 -2410 954 -2350
rect -434 -2706 -420 -2410
rect 186 -2598 334 -2592
rect 186 -2618 240 -2598
rect -480 -2728 -420 -2706
rect -186 -2638 240 -2618
rect 280 -2618 334 -2598
rect 280 -2638 706 -2618
rect -186 -2728 706 -2638
rect 940 -2706 954 -2410
rect 986 -2706 1000 326
rect 940 -2728 1000 -2706
rect -480 -2742 1000 -2728
rect -480 -2774 -466 -2742
rect 986 -2774 1000 -2742
rect -480 -2788 1000 -2774
<< via1 >>
rect 240 218 280 258
rect -110 -258 -70 -218
rect 410 -258 450 -218
rect -264 -496 -224 -456
rect 850 -496 890 -456
rect 240 -734 280 -694
rect -370 -972 -330 -932
rect 744 -972 784 -932
rect 70 -1210 110 -1170
rect 590 -1210 630 -1170
rect -370 -1448 -330 -1408
rect 744 -1448 784 -1408
rect 240 -1686 280 -1646
rect -264 -1924 -224 -1884
rect 850 -1924 890 -1884
rect -110 -2162 -70 -2122
rect 410 -2162 450 -2122
rect 240 -2638 280 -2598
<< metal2 >>
rect -380 -40 -320 532
rect -380 -80 -370 -40
rect -330 -80 -320 -40
rect -380 -932 -320 -80
rect -380 -972 -370 -932
rect -330 -972 -320 -932
rect -380 -1408 -320 -972
rect -380 -1448 -370 -1408
rect -330 -1448 -320 -1408
rect -380 -2912 -320 -1448
rect -274 80 -214 532
rect -274 40 -264 80
rect -224 40 -214 80
rect -274 -456 -214 40
rect 230 258 290 532
rect 230 218 240 258
rect 280 218 290 258
rect -274 -496 -264 -456
rect -224 -496 -214 -456
rect -274 -1884 -214 -496
rect -274 -1924 -264 -1884
rect -224 -1924 -214 -1884
rect -274 -1934 -214 -1924
rect -120 -218 -60 -208
rect -120 -258 -110 -218
rect -70 -258 -60 -218
rect -120 -2122 -60 -258
rect 230 -694 290 218
rect 734 80 794 90
rect 734 40 744 80
rect 784 40 794 80
rect 230 -734 240 -694
rect 280 -734 290 -694
rect -120 -2162 -110 -2122
rect -70 -2162 -60 -2122
rect -120 -2300 -60 -2162
rect -120 -2340 -110 -2300
rect -70 -2340 -60 -2300
rect -120 -2912 -60 -2340
rect 60 -1170 120 -1160
rect 60 -1210 70 -1170
rect 110 -1210 120 -1170
rect 60 -2420 120 -1210
rect 60 -2460 70 -2420
rect 110 -2460 120 -2420
rect 60 -2912 120 -2460
rect 230 -1646 290 -734
rect 230 -1686 240 -1646
rect 280 -1686 290 -1646
rect 230 -2598 290 -1686
rect 400 -218 460 -208
rect 400 -258 410 -218
rect 450 -258 460 -218
rect 400 -2122 460 -258
rect 734 -932 794 40
rect 734 -972 744 -932
rect 784 -972 794 -932
rect 400 -2162 410 -2122
rect 450 -2162 460 -2122
rect 400 -2420 460 -2162
rect 580 -1170 640 -1160
rect 580 -1210 590 -1170
rect 630 -1210 640 -1170
rect 580 -2300 640 -1210
rect 734 -1408 794 -972
rect 734 -1448 744 -1408
rect 784 -1448 794 -1408
rect 734 -1934 794 -1448
rect 840 -40 900 -30
rect 840 -80 850 -40
rect 890 -80 900 -40
rect 840 -456 900 -80
rect 840 -496 850 -456
rect 890 -496 900 -456
rect 840 -1884 900 -496
rect 840 -1924 850 -1884
rect 890 -1924 900 -1884
rect 840 -1934 900 -1924
rect 580 -2340 590 -2300
rect 630 -2340 640 -2300
rect 580 -2350 640 -2340
rect 400 -2460 410 -2420
rect 450 -2460 460 -2420
rect 400 -2470 460 -2460
rect 230 -2638 240 -2598
rect 280 -2638 290 -2598
rect 230 -2728 290 -2638
<< via2 >>
rect -370 -80 -330 -40
rect -264 40 -224 80
rect 744 40 784 80
rect -110 -2340 -70 -2300
rect 70 -2460 110 -2420
rect 850 -80 890 -40
rect 590 -2340 630 -2300
rect 410 -2460 450 -2420
<< metal3 >>
rect -274 80 794 90
rect -274 40 -264 80
rect -224 40 744 80
rect 784 40 794 80
rect -274 30 794 40
rect -380 -40 900 -30
rect -380 -80 -370 -40
rect -330 -80 850 -40
rect 890 -80 900 -40
rect -380 -90 900 -80
rect -120 -2300 640 -2290
rect -120 -2340 -110 -2300
rect -70 -2340 590 -2300
rect 630 -2340 640 -2300
rect -120 -2350 640 -2340
rect 60 -2420 460 -2410
rect 60 -2460 70 -2420
rect 110 -2460 410 -2420
rect 450 -2460 460 -2420
rect 60 -2470 460 -2460
use input_pair_unit_left  input_pair_unit_left_0
timestamp 1798057483
transform 0 1 -19 -1 0 0
box -392 -305 392 343
use input_pair_unit_left  input_pair_unit_left_1
timestamp 1798057483
transform 0 1 -19 -1 0 -476
box -392 -305 392 343
use input_pair_unit_left  input_pair_unit_left_2
timestamp 1798057483
transform 0 1 -19 -1 0 -952
box -392 -305 392 343
use input_pair_unit_left  input_pair_unit_left_3
timestamp 1798057483
transform 0 1 -19 -1 0 -1428
box -392 -305 392 343
use input_pair_unit_left  input_pair_unit_left_4
timestamp 1798057483
transform 0 1 -19 -1 0 -1904
box -392 -305 392 343
use input_pair_unit_left  input_pair_unit_left_5
timestamp 1798057483
transform 0 1 -19 -1 0 -2380
box -392 -305 392 343
use input_pair_unit_right  input_pair_unit_right_0
timestamp 1798057483
transform 0 1 539 -1 0 0
box -392 -343 392 305
use input_pair_unit_right  input_pair_unit_right_1
timestamp 1798057483
transform 0 1 539 -1 0 -476
box -392 -343 392 305
use input_pair_unit_right  input_pair_unit_right_2
timestamp 1798057483
transform 0 1 539 -1 0 -952
box -392 -343 392 305
use input_pair_unit_right  input_pair_unit_right_3
timestamp 1798057483
transform 0 1 539 -1 0 -1428
box -392 -343 392 305
use input_pair_unit_right  input_pair_unit_right_4
timestamp 1798057483
transform 0 1 539 -1 0 -1904
box -392 -343 392 305
use input_pair_unit_right  input_pair_unit_right_5
timestamp 1798057483
transform 0 1 539 -1 0 -2380
box -392 -343 392 305
<< labels >>
rlabel metal2 -274 472 -214 532 0 INP
port 1 nsew
rlabel metal2 -380 472 -320 532 0 INN
port 2 nsew
rlabel metal2 230 472 290 532 0 CS
port 3 nsew
rlabel metal2 -120 -2912 -60 -2852 0 DP
port 4 nsew
rlabel metal2 60 -2912 120 -2852 0 DN
port 5 nsew
rlabel metal2 -380 -2912 -320 -2852 0 INN
port 2 nsew
<< end >>

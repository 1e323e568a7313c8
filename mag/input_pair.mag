magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798163561
<< checkpaint >>
rect -2000 2482 2684 2648
rect -2604 -4362 3124 2482
<< nwell >>
rect -604 -2362 1124 482
<< hvnsubdiff >>
rect -480 344 1000 358
rect -480 312 -466 344
rect 986 312 1000 344
rect -480 298 1000 312
rect -480 276 -420 298
rect -480 -2156 -466 276
rect -434 -2156 -420 276
rect -480 -2178 -420 -2156
rect 940 276 1000 298
rect 940 -2156 954 276
rect 986 -2156 1000 276
rect 940 -2178 1000 -2156
rect -480 -2192 1000 -2178
rect -480 -2224 -466 -2192
rect 986 -2224 1000 -2192
rect -480 -2238 1000 -2224
<< hvnsubdiffcont >>
rect -466 312 986 344
rect -466 -2156 -434 276
rect 954 -2156 986 276
rect -466 -2224 986 -2192
<< metal1 >>
rect -480 344 1000 358
rect -480 312 -466 344
rect 986 312 1000 344
rect -480 298 1000 312
rect -480 276 -420 298
rect -480 -2156 -466 276
rect -434 30 -420 276
rect -186 208 706 298
rect -186 188 240 208
rect 186 168 240 188
rect 280 188 706 208
rect 940 276 1000 298
rect 280 168 334 188
rect 186 162 334 168
rect 940 30 954 276
rect -434 -30 -228 30
rect 748 -30 954 30
rect -434 -1850 -420 -30
rect -274 -356 -214 -346
rect -274 -396 -264 -356
rect -224 -396 -214 -356
rect -274 -406 -214 -396
rect 748 -356 900 -346
rect 748 -396 850 -356
rect 890 -396 900 -356
rect 748 -406 900 -396
rect 186 -544 334 -538
rect 186 -584 240 -544
rect 280 -584 334 -544
rect 186 -590 334 -584
rect -380 -732 -228 -722
rect -380 -772 -370 -732
rect -330 -772 -228 -732
rect -380 -782 -228 -772
rect 734 -732 794 -722
rect 734 -772 744 -732
rect 784 -772 794 -732
rect 734 -782 794 -772
rect -380 -1108 -228 -1098
rect -380 -1148 -370 -1108
rect -330 -1148 -228 -1108
rect -380 -1158 -228 -1148
rect 734 -1108 794 -1098
rect 734 -1148 744 -1108
rect 784 -1148 794 -1108
rect 734 -1158 794 -1148
rect 186 -1296 334 -1290
rect 186 -1336 240 -1296
rect 280 -1336 334 -1296
rect 186 -1342 334 -1336
rect -274 -1484 -214 -1474
rect -274 -1524 -264 -1484
rect -224 -1524 -214 -1484
rect -274 -1534 -214 -1524
rect 748 -1484 900 -1474
rect 748 -1524 850 -1484
rect 890 -1524 900 -1484
rect 748 -1534 900 -1524
rect 940 -1850 954 -30
rect -434 -1910 -228 -1850
rect 748 -1910 954 -1850
rect -434 -2156 -420 -1910
rect 186 -2048 334 -2042
rect 186 -2068 240 -2048
rect -480 -2178 -420 -2156
rect -186 -2088 240 -2068
rect 280 -2068 334 -2048
rect 280 -2088 706 -2068
rect -186 -2178 706 -2088
rect 940 -2156 954 -1910
rect 986 -2156 1000 276
rect 940 -2178 1000 -2156
rect -480 -2192 1000 -2178
rect -480 -2224 -466 -2192
rect 986 -2224 1000 -2192
rect -480 -2238 1000 -2224
<< via1 >>
rect 240 168 280 208
rect -110 -208 -70 -168
rect 410 -208 450 -168
rect -264 -396 -224 -356
rect 850 -396 890 -356
rect 240 -584 280 -544
rect -370 -772 -330 -732
rect 744 -772 784 -732
rect 70 -960 110 -920
rect 590 -960 630 -920
rect -370 -1148 -330 -1108
rect 744 -1148 784 -1108
rect 240 -1336 280 -1296
rect -264 -1524 -224 -1484
rect 850 -1524 890 -1484
rect -110 -1712 -70 -1672
rect 410 -1712 450 -1672
rect 240 -2088 280 -2048
<< metal2 >>
rect -380 -40 -320 482
rect -380 -80 -370 -40
rect -330 -80 -320 -40
rect -380 -732 -320 -80
rect -380 -772 -370 -732
rect -330 -772 -320 -732
rect -380 -1108 -320 -772
rect -380 -1148 -370 -1108
rect -330 -1148 -320 -1108
rect -380 -2362 -320 -1148
rect -274 80 -214 482
rect -274 40 -264 80
rect -224 40 -214 80
rect -274 -356 -214 40
rect 230 208 290 482
rect 230 168 240 208
rect 280 168 290 208
rect -274 -396 -264 -356
rect -224 -396 -214 -356
rect -274 -1484 -214 -396
rect -274 -1524 -264 -1484
rect -224 -1524 -214 -1484
rect -274 -1534 -214 -1524
rect -120 -168 -60 -158
rect -120 -208 -110 -168
rect -70 -208 -60 -168
rect -120 -1672 -60 -208
rect 230 -544 290 168
rect 734 80 794 90
rect 734 40 744 80
rect 784 40 794 80
rect 230 -584 240 -544
rect 280 -584 290 -544
rect -120 -1712 -110 -1672
rect -70 -1712 -60 -1672
rect -120 -1800 -60 -1712
rect -120 -1840 -110 -1800
rect -70 -1840 -60 -1800
rect -120 -2362 -60 -1840
rect 60 -920 120 -910
rect 60 -960 70 -920
rect 110 -960 120 -920
rect 60 -1920 120 -960
rect 60 -1960 70 -1920
rect 110 -1960 120 -1920
rect 60 -2362 120 -1960
rect 230 -1296 290 -584
rect 230 -1336 240 -1296
rect 280 -1336 290 -1296
rect 230 -2048 290 -1336
rect 400 -168 460 -158
rect 400 -208 410 -168
rect 450 -208 460 -168
rect 400 -1672 460 -208
rect 734 -732 794 40
rect 734 -772 744 -732
rect 784 -772 794 -732
rect 400 -1712 410 -1672
rect 450 -1712 460 -1672
rect 400 -1920 460 -1712
rect 580 -920 640 -910
rect 580 -960 590 -920
rect 630 -960 640 -920
rect 580 -1800 640 -960
rect 734 -1108 794 -772
rect 734 -1148 744 -1108
rect 784 -1148 794 -1108
rect 734 -1534 794 -1148
rect 840 -40 900 -30
rect 840 -80 850 -40
rect 890 -80 900 -40
rect 840 -356 900 -80
rect 840 -396 850 -356
rect 890 -396 900 -356
rect 840 -1484 900 -396
rect 840 -1524 850 -1484
rect 890 -1524 900 -1484
rect 840 -1534 900 -1524
rect 580 -1840 590 -1800
rect 630 -1840 640 -1800
rect 580 -1850 640 -1840
rect 400 -1960 410 -1920
rect 450 -1960 460 -1920
rect 400 -1970 460 -1960
rect 230 -2088 240 -2048
rect 280 -2088 290 -2048
rect 230 -2178 290 -2088
<< via2 >>
rect -370 -80 -330 -40
rect -264 40 -224 80
rect 744 40 784 80
rect -110 -1840 -70 -1800
rect 70 -1960 110 -1920
rect 850 -80 890 -40
rect 590 -1840 630 -1800
rect 410 -1960 450 -1920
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
rect -120 -1800 640 -1790
rect -120 -1840 -110 -1800
rect -70 -1840 590 -1800
rect 630 -1840 640 -1800
rect -120 -1850 640 -1840
rect 60 -1920 460 -1910
rect 60 -1960 70 -1920
rect 110 -1960 410 -1920
rect 450 -1960 460 -1920
rect 60 -1970 460 -1960
use input_pair_unit_left  input_pair_unit_left_0
timestamp 1798163561
transform 0 1 -19 -1 0 0
box -342 -305 342 343
use input_pair_unit_left  input_pair_unit_left_1
timestamp 1798163561
transform 0 1 -19 -1 0 -376
box -342 -305 342 343
use input_pair_unit_left  input_pair_unit_left_2
timestamp 1798163561
transform 0 1 -19 -1 0 -752
box -342 -305 342 343
use input_pair_unit_left  input_pair_unit_left_3
timestamp 1798163561
transform 0 1 -19 -1 0 -1128
box -342 -305 342 343
use input_pair_unit_left  input_pair_unit_left_4
timestamp 1798163561
transform 0 1 -19 -1 0 -1504
box -342 -305 342 343
use input_pair_unit_left  input_pair_unit_left_5
timestamp 1798163561
transform 0 1 -19 -1 0 -1880
box -342 -305 342 343
use input_pair_unit_right  input_pair_unit_right_0
timestamp 1798163561
transform 0 1 539 -1 0 0
box -342 -343 342 305
use input_pair_unit_right  input_pair_unit_right_1
timestamp 1798163561
transform 0 1 539 -1 0 -376
box -342 -343 342 305
use input_pair_unit_right  input_pair_unit_right_2
timestamp 1798163561
transform 0 1 539 -1 0 -752
box -342 -343 342 305
use input_pair_unit_right  input_pair_unit_right_3
timestamp 1798163561
transform 0 1 539 -1 0 -1128
box -342 -343 342 305
use input_pair_unit_right  input_pair_unit_right_4
timestamp 1798163561
transform 0 1 539 -1 0 -1504
box -342 -343 342 305
use input_pair_unit_right  input_pair_unit_right_5
timestamp 1798163561
transform 0 1 539 -1 0 -1880
box -342 -343 342 305
<< labels >>
rlabel metal2 -274 422 -214 482 0 INP
port 1 nsew
rlabel metal2 -380 422 -320 482 0 INN
port 2 nsew
rlabel metal2 230 422 290 482 0 CS
port 3 nsew
rlabel metal2 -120 -2362 -60 -2302 0 DP
port 4 nsew
rlabel metal2 60 -2362 120 -2302 0 DN
port 5 nsew
rlabel metal2 -380 -2362 -320 -2302 0 INN
port 2 nsew
<< end >>

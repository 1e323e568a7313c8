magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798146686
<< checkpaint >>
rect -2000 2457 2634 2648
rect -2604 -4087 3124 2457
<< nwell >>
rect -604 -2087 1124 457
<< hvnsubdiff >>
rect -480 319 1000 333
rect -480 287 -466 319
rect 986 287 1000 319
rect -480 273 1000 287
rect -480 251 -420 273
rect -480 -1881 -466 251
rect -434 -1881 -420 251
rect -480 -1903 -420 -1881
rect 940 251 1000 273
rect 940 -1881 954 251
rect 986 -1881 1000 251
rect 940 -1903 1000 -1881
rect -480 -1917 1000 -1903
rect -480 -1949 -466 -1917
rect 986 -1949 1000 -1917
rect -480 -1963 1000 -1949
<< hvnsubdiffcont >>
rect -466 287 986 319
rect -466 -1881 -434 251
rect 954 -1881 986 251
rect -466 -1949 986 -1917
<< metal1 >>
rect -480 319 1000 333
rect -480 287 -466 319
rect 986 287 1000 319
rect -480 273 1000 287
rect -480 251 -420 273
rect -480 -1881 -466 251
rect -434 30 -420 251
rect -186 183 706 273
rect -186 163 240 183
rect 186 143 240 163
rect 280 163 706 183
rect 940 251 1000 273
rect 280 143 334 163
rect 186 137 334 143
rect 940 30 954 251
rect -434 -30 -228 30
rect 748 -30 954 30
rect -434 -1600 -420 -30
rect -274 -306 -214 -296
rect -274 -346 -264 -306
rect -224 -346 -214 -306
rect -274 -356 -214 -346
rect 748 -306 900 -296
rect 748 -346 850 -306
rect 890 -346 900 -306
rect 748 -356 900 -346
rect 186 -469 334 -463
rect 186 -509 240 -469
rect 280 -509 334 -469
rect 186 -515 334 -509
rect -380 -632 -228 -622
rect -380 -672 -370 -632
rect -330 -672 -228 -632
rect -380 -682 -228 -672
rect 734 -632 794 -622
rect 734 -672 744 -632
rect 784 -672 794 -632
rect 734 -682 794 -672
rect -380 -958 -228 -948
rect -380 -998 -370 -958
rect -330 -998 -228 -958
rect -380 -1008 -228 -998
rect 734 -958 794 -948
rect 734 -998 744 -958
rect 784 -998 794 -958
rect 734 -1008 794 -998
rect 186 -1121 334 -1115
rect 186 -1161 240 -1121
rect 280 -1161 334 -1121
rect 186 -1167 334 -1161
rect -274 -1284 -214 -1274
rect -274 -1324 -264 -1284
rect -224 -1324 -214 -1284
rect -274 -1334 -214 -1324
rect 748 -1284 900 -1274
rect 748 -1324 850 -1284
rect 890 -1324 900 -1284
rect 748 -1334 900 -1324
rect 940 -1600 954 -30
rect -434 -1660 -228 -1600
rect 748 -1660 954 -1600
rect -434 -1881 -420 -1660
rect 186 -1773 334 -1767
rect 186 -1793 240 -1773
rect -480 -1903 -420 -1881
rect -186 -1813 240 -1793
rect 280 -1793 334 -1773
rect 280 -1813 706 -1793
rect -186 -1903 706 -1813
rect 940 -1881 954 -1660
rect 986 -1881 1000 251
rect 940 -1903 1000 -1881
rect -480 -1917 1000 -1903
rect -480 -1949 -466 -1917
rect 986 -1949 1000 -1917
rect -480 -1963 1000 -1949
<< via1 >>
rect 240 143 280 183
rect -110 -183 -70 -143
rect 410 -183 450 -143
rect -264 -346 -224 -306
rect 850 -346 890 -306
rect 240 -509 280 -469
rect -370 -672 -330 -632
rect 744 -672 784 -632
rect 70 -835 110 -795
rect 590 -835 630 -795
rect -370 -998 -330 -958
rect 744 -998 784 -958
rect 240 -1161 280 -1121
rect -264 -1324 -224 -1284
rect 850 -1324 890 -1284
rect -110 -1487 -70 -1447
rect 410 -1487 450 -1447
rect 240 -1813 280 -1773
<< metal2 >>
rect -380 -40 -320 457
rect -380 -80 -370 -40
rect -330 -80 -320 -40
rect -380 -632 -320 -80
rect -380 -672 -370 -632
rect -330 -672 -320 -632
rect -380 -958 -320 -672
rect -380 -998 -370 -958
rect -330 -998 -320 -958
rect -380 -2087 -320 -998
rect -274 80 -214 457
rect -274 40 -264 80
rect -224 40 -214 80
rect -274 -306 -214 40
rect 230 183 290 457
rect 230 143 240 183
rect 280 143 290 183
rect -274 -346 -264 -306
rect -224 -346 -214 -306
rect -274 -1284 -214 -346
rect -274 -1324 -264 -1284
rect -224 -1324 -214 -1284
rect -274 -1334 -214 -1324
rect -120 -143 -60 -133
rect -120 -183 -110 -143
rect -70 -183 -60 -143
rect -120 -1447 -60 -183
rect 230 -469 290 143
rect 734 80 794 90
rect 734 40 744 80
rect 784 40 794 80
rect 230 -509 240 -469
rect 280 -509 290 -469
rect -120 -1487 -110 -1447
rect -70 -1487 -60 -1447
rect -120 -1550 -60 -1487
rect -120 -1590 -110 -1550
rect -70 -1590 -60 -1550
rect -120 -2087 -60 -1590
rect 60 -795 120 -785
rect 60 -835 70 -795
rect 110 -835 120 -795
rect 60 -1670 120 -835
rect 60 -1710 70 -1670
rect 110 -1710 120 -1670
rect 60 -2087 120 -1710
rect 230 -1121 290 -509
rect 230 -1161 240 -1121
rect 280 -1161 290 -1121
rect 230 -1773 290 -1161
rect 400 -143 460 -133
rect 400 -183 410 -143
rect 450 -183 460 -143
rect 400 -1447 460 -183
rect 734 -632 794 40
rect 734 -672 744 -632
rect 784 -672 794 -632
rect 400 -1487 410 -1447
rect 450 -1487 460 -1447
rect 400 -1670 460 -1487
rect 580 -795 640 -785
rect 580 -835 590 -795
rect 630 -835 640 -795
rect 580 -1550 640 -835
rect 734 -958 794 -672
rect 734 -998 744 -958
rect 784 -998 794 -958
rect 734 -1334 794 -998
rect 840 -40 900 -30
rect 840 -80 850 -40
rect 890 -80 900 -40
rect 840 -306 900 -80
rect 840 -346 850 -306
rect 890 -346 900 -306
rect 840 -1284 900 -346
rect 840 -1324 850 -1284
rect 890 -1324 900 -1284
rect 840 -1334 900 -1324
rect 580 -1590 590 -1550
rect 630 -1590 640 -1550
rect 580 -1600 640 -1590
rect 400 -1710 410 -1670
rect 450 -1710 460 -1670
rect 400 -1720 460 -1710
rect 230 -1813 240 -1773
rect 280 -1813 290 -1773
rect 230 -1903 290 -1813
<< via2 >>
rect -370 -80 -330 -40
rect -264 40 -224 80
rect 744 40 784 80
rect -110 -1590 -70 -1550
rect 70 -1710 110 -1670
rect 850 -80 890 -40
rect 590 -1590 630 -1550
rect 410 -1710 450 -1670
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
rect -120 -1550 640 -1540
rect -120 -1590 -110 -1550
rect -70 -1590 590 -1550
rect 630 -1590 640 -1550
rect -120 -1600 640 -1590
rect 60 -1670 460 -1660
rect 60 -1710 70 -1670
rect 110 -1710 410 -1670
rect 450 -1710 460 -1670
rect 60 -1720 460 -1710
use input_pair_unit_left  input_pair_unit_left_0
timestamp 1798146686
transform 0 1 -19 -1 0 0
box -317 -305 317 343
use input_pair_unit_left  input_pair_unit_left_1
timestamp 1798146686
transform 0 1 -19 -1 0 -326
box -317 -305 317 343
use input_pair_unit_left  input_pair_unit_left_2
timestamp 1798146686
transform 0 1 -19 -1 0 -652
box -317 -305 317 343
use input_pair_unit_left  input_pair_unit_left_3
timestamp 1798146686
transform 0 1 -19 -1 0 -978
box -317 -305 317 343
use input_pair_unit_left  input_pair_unit_left_4
timestamp 1798146686
transform 0 1 -19 -1 0 -1304
box -317 -305 317 343
use input_pair_unit_left  input_pair_unit_left_5
timestamp 1798146686
transform 0 1 -19 -1 0 -1630
box -317 -305 317 343
use input_pair_unit_right  input_pair_unit_right_0
timestamp 1798146686
transform 0 1 539 -1 0 0
box -317 -343 317 305
use input_pair_unit_right  input_pair_unit_right_1
timestamp 1798146686
transform 0 1 539 -1 0 -326
box -317 -343 317 305
use input_pair_unit_right  input_pair_unit_right_2
timestamp 1798146686
transform 0 1 539 -1 0 -652
box -317 -343 317 305
use input_pair_unit_right  input_pair_unit_right_3
timestamp 1798146686
transform 0 1 539 -1 0 -978
box -317 -343 317 305
use input_pair_unit_right  input_pair_unit_right_4
timestamp 1798146686
transform 0 1 539 -1 0 -1304
box -317 -343 317 305
use input_pair_unit_right  input_pair_unit_right_5
timestamp 1798146686
transform 0 1 539 -1 0 -1630
box -317 -343 317 305
<< labels >>
rlabel metal2 -274 397 -214 457 0 INP
port 1 nsew
rlabel metal2 -380 397 -320 457 0 INN
port 2 nsew
rlabel metal2 230 397 290 457 0 CS
port 3 nsew
rlabel metal2 -120 -2087 -60 -2027 0 DP
port 4 nsew
rlabel metal2 60 -2087 120 -2027 0 DN
port 5 nsew
rlabel metal2 -380 -2087 -320 -2027 0 INN
port 2 nsew
<< end >>

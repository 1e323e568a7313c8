magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -3056 -2594 3056 2594
<< hvpsubdiff >>
rect -1056 580 1056 594
rect -1056 548 -1042 580
rect 1042 548 1056 580
rect -1056 534 1056 548
rect -1056 512 -996 534
rect -1056 -512 -1042 512
rect -1010 -512 -996 512
rect -1056 -534 -996 -512
rect 996 512 1056 534
rect 996 -512 1010 512
rect 1042 -512 1056 512
rect 996 -534 1056 -512
rect -1056 -548 1056 -534
rect -1056 -580 -1042 -548
rect 1042 -580 1056 -548
rect -1056 -594 1056 -580
<< hvpsubdiffcont >>
rect -1042 548 1042 580
rect -1042 -512 -1010 512
rect 1010 -512 1042 512
rect -1042 -580 1042 -548
<< metal1 >>
rect -1056 580 1056 594
rect -1056 548 -1042 580
rect 1042 548 1056 580
rect -1056 534 1056 548
rect -1056 512 -996 534
rect -1056 -512 -1042 512
rect -1010 -512 -996 512
rect 996 512 1056 534
rect 996 430 1010 512
rect 850 58 1010 430
rect -588 20 -528 30
rect -588 -20 -578 20
rect -538 -20 -528 20
rect -588 -30 -528 -20
rect 288 20 348 30
rect 288 -20 298 20
rect 338 -20 348 20
rect 288 -30 348 -20
rect 996 -58 1010 58
rect 850 -430 1010 -58
rect -1056 -534 -996 -512
rect 996 -512 1010 -430
rect 1042 -512 1056 512
rect 996 -534 1056 -512
rect -1056 -548 1056 -534
rect -1056 -580 -1042 -548
rect 1042 -580 1056 -548
rect -1056 -594 1056 -580
<< via1 >>
rect -896 68 -856 108
rect -20 68 20 108
rect -578 -20 -538 20
rect 298 -20 338 20
rect -896 -420 -856 -380
<< metal2 >>
rect -906 118 -846 594
rect -906 108 -528 118
rect -906 68 -896 108
rect -856 68 -528 108
rect -906 20 -528 68
rect -906 -20 -578 20
rect -538 -20 -528 20
rect -906 -30 -528 -20
rect -30 108 348 118
rect -30 68 -20 108
rect 20 68 348 108
rect -30 20 348 68
rect -30 -20 298 20
rect 338 -20 348 20
rect -30 -30 348 -20
rect -906 -380 -846 -350
rect -906 -420 -896 -380
rect -856 -420 -846 -380
rect -906 -594 -846 -420
use cascode_mirror_unit_lower  cascode_mirror_unit_lower_0
timestamp 1798057483
transform 1 0 -438 0 1 -225
box -468 -255 468 255
use cascode_mirror_unit_lower  cascode_mirror_unit_lower_1
timestamp 1798057483
transform 1 0 438 0 1 -225
box -468 -255 468 255
use cascode_mirror_unit_upper  cascode_mirror_unit_upper_0
timestamp 1798057483
transform 1 0 -438 0 1 225
box -468 -255 468 255
use cascode_mirror_unit_upper  cascode_mirror_unit_upper_1
timestamp 1798057483
transform 1 0 438 0 1 225
box -468 -255 468 255
<< labels >>
rlabel metal2 -906 534 -846 594 0 IN
port 1 nsew
rlabel metal2 -906 -594 -846 -534 0 OUT
port 2 nsew
rlabel metal1 996 -100 1056 100 0 VSS
port 3 nsew
<< end >>

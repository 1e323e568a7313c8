magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -3018 2510 3018 2594
rect -3018 -2000 3736 2510
rect -3018 -2594 3018 -2000
<< hvpsubdiff >>
rect -1018 580 1018 594
rect -1018 548 -1004 580
rect 1004 548 1018 580
rect -1018 534 1018 548
rect -1018 512 -958 534
rect -1018 -512 -1004 512
rect -972 -512 -958 512
rect -1018 -534 -958 -512
rect 958 512 1018 534
rect 958 -512 972 512
rect 1004 -512 1018 512
rect 958 -534 1018 -512
rect -1018 -548 1018 -534
rect -1018 -580 -1004 -548
rect 1004 -580 1018 -548
rect -1018 -594 1018 -580
<< hvpsubdiffcont >>
rect -1004 548 1004 580
rect -1004 -512 -972 512
rect 972 -512 1004 512
rect -1004 -580 1004 -548
<< metal1 >>
rect -1018 580 1018 594
rect -1018 548 -1004 580
rect 1004 548 1018 580
rect -1018 534 1018 548
rect -1018 512 -958 534
rect -1018 -512 -1004 512
rect -972 430 -958 512
rect 958 512 1018 534
rect -972 58 -812 430
rect -972 -58 -958 58
rect -30 20 30 30
rect -30 -20 -20 20
rect 20 -20 30 20
rect -30 -30 30 -20
rect 688 20 748 30
rect 688 -20 698 20
rect 738 -20 748 20
rect 688 -30 748 -20
rect -972 -430 -812 -58
rect -972 -512 -958 -430
rect -1018 -534 -958 -512
rect 958 -512 972 512
rect 1004 -512 1018 512
rect 958 -534 1018 -512
rect -1018 -548 1018 -534
rect -1018 -580 -1004 -548
rect 1004 -580 1018 -548
rect -1018 -594 1018 -580
<< via1 >>
rect 818 68 858 108
rect -20 -20 20 20
rect 698 -20 738 20
rect 818 -420 858 -380
<< metal2 >>
rect -30 20 30 594
rect -30 -20 -20 20
rect 20 -20 30 20
rect -30 -30 30 -20
rect 688 108 868 118
rect 688 68 818 108
rect 858 68 868 108
rect 688 20 868 68
rect 688 -20 698 20
rect 738 -20 868 20
rect 688 -30 868 -20
rect 808 -380 868 -350
rect 808 -420 818 -380
rect 858 -420 868 -380
rect 808 -450 868 -420
<< via2 >>
rect 818 -420 858 -380
<< metal3 >>
rect 808 -380 868 594
rect 808 -420 818 -380
rect 858 -420 868 -380
rect 808 -594 868 -420
use load_mirror_unit_lower  load_mirror_unit_lower_0
timestamp 1798057483
transform 1 0 0 0 1 -225
box -868 -255 868 255
use load_mirror_unit_upper  load_mirror_unit_upper_0
timestamp 1798057483
transform 1 0 0 0 1 225
box -868 -255 868 255
<< labels >>
rlabel metal2 -30 534 30 594 0 D1
port 1 nsew
rlabel metal3 808 534 868 594 0 D2
port 2 nsew
rlabel metal1 -1018 -100 -958 100 0 VSS
port 3 nsew
<< end >>

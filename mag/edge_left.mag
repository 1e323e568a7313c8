magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2180 2748 3932 4060
rect -2742 -2674 3932 2748
rect -1662 -5358 3932 -2674
<< metal1 >>
rect 408 -1258 468 -520
rect 1872 -3298 1932 932
rect 338 -3358 1932 -3298
<< metal2 >>
rect -30 668 30 932
rect -30 628 -20 668
rect 20 628 30 668
rect -30 564 30 628
rect 408 -500 468 -470
rect 408 -540 418 -500
rect 458 -540 468 -500
rect 408 -550 468 -540
<< via2 >>
rect -20 628 20 668
rect 418 -540 458 -500
<< metal3 >>
rect -30 668 468 678
rect -30 628 -20 668
rect 20 628 468 668
rect -30 618 468 628
rect 408 -500 468 618
rect 408 -540 418 -500
rect 458 -540 468 -500
rect 408 -550 468 -540
rect 1103 -1134 1163 -844
rect 1583 -1134 1643 -844
use bias_diode  bias_diode_0
timestamp 1798057482
transform 1 0 0 0 1 0
box -742 -674 742 748
use cascode_mirror  cascode_mirror_0
timestamp 1798057483
transform 1 0 876 0 1 1466
box -1056 -594 1056 594
use clock_driver  clock_driver_0
timestamp 1798057483
transform 1 0 575 0 1 -3358
box -237 0 1197 2284
<< labels >>
rlabel metal2 -30 2000 30 2060 0 IBIAS
port 1 nsew
rlabel metal2 -30 748 30 872 0 VBP
port 2 nsew
rlabel metal1 -618 -100 -558 100 0 VDD
port 3 nsew
rlabel metal1 1872 1366 1932 1566 0 VSS
port 4 nsew
rlabel metal2 425 -3358 485 -3298 0 SMP
port 5 nsew
rlabel metal3 1103 -904 1163 -844 0 SMP_OUT
port 6 nsew
rlabel metal3 1583 -904 1643 -844 0 SMPB_OUT
port 7 nsew
<< end >>

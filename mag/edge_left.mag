magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798021257
<< checkpaint >>
rect -2180 2748 3932 4060
rect -2742 -4858 3932 2748
rect -2742 -4866 3652 -4858
<< metal1 >>
rect -618 -1258 -558 -520
rect 1872 -2798 1932 932
rect -742 -2858 1932 -2798
<< metal2 >>
rect -30 688 30 932
rect 408 -624 468 -594
rect 408 -664 418 -624
rect 458 -664 468 -624
rect 408 -674 468 -664
<< via2 >>
rect -20 628 20 668
rect 418 -664 458 -624
<< metal3 >>
rect -30 668 468 678
rect -30 628 -20 668
rect 20 628 468 668
rect -30 618 468 628
rect 408 -624 468 618
rect 408 -664 418 -624
rect 458 -664 468 -624
rect 408 -674 468 -664
rect -613 -904 1363 -844
rect -613 -1104 -553 -904
rect 1463 -1134 1523 -844
use bias_diode  bias_diode_0
timestamp 1798021256
transform 1 0 0 0 1 0
box -742 -674 742 748
use cascode_mirror  cascode_mirror_0
timestamp 1798021256
transform 1 0 876 0 1 1466
box -1056 -594 1056 594
use clock_driver  clock_driver_0
timestamp 1798021257
transform 1 0 -505 0 1 -2858
box -237 -8 2157 1784
<< labels >>
rlabel metal2 -30 2000 30 2060 0 IBIAS
port 1 nsew
rlabel metal2 -30 748 30 872 0 VBP
port 2 nsew
rlabel metal1 -618 -100 -558 100 0 VDD
port 3 nsew
rlabel metal1 1872 1366 1932 1566 0 VSS
port 4 nsew
rlabel metal2 545 -2858 605 -2798 0 SMP
port 5 nsew
rlabel metal3 1463 -904 1523 -844 0 SMP_OUT
port 6 nsew
rlabel metal3 1303 -904 1363 -844 0 SMPB_OUT
port 7 nsew
<< end >>

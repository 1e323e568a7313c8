magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2000 2748 3184 3048
rect -2742 -2000 3184 2748
rect -2742 -2674 2742 -2000
<< nwell >>
rect -742 -674 742 748
<< hvnsubdiff >>
rect -618 610 618 624
rect -618 578 -604 610
rect 604 578 618 610
rect -618 564 618 578
rect -618 542 -558 564
rect -618 -468 -604 542
rect -572 -468 -558 542
rect -618 -490 -558 -468
rect 558 542 618 564
rect 558 -468 572 542
rect 604 -468 618 542
rect 558 -490 618 -468
rect -618 -504 618 -490
rect -618 -536 -604 -504
rect 604 -536 618 -504
rect -618 -550 618 -536
<< hvnsubdiffcont >>
rect -604 578 604 610
rect -604 -468 -572 542
rect 572 -468 604 542
rect -604 -536 604 -504
<< metal1 >>
rect -618 610 618 624
rect -618 578 -604 610
rect 604 578 618 610
rect -618 564 618 578
rect -618 542 -558 564
rect -618 -468 -604 542
rect -572 386 -558 542
rect 558 542 618 564
rect -30 464 30 474
rect -30 424 -20 464
rect 20 424 30 464
rect -30 414 30 424
rect -572 -386 -412 386
rect -572 -468 -558 -386
rect -618 -490 -558 -468
rect 558 -468 572 542
rect 604 -468 618 542
rect 558 -490 618 -468
rect -618 -504 618 -490
rect -618 -536 -604 -504
rect 604 -536 618 -504
rect -618 -550 618 -536
<< via1 >>
rect -20 424 20 464
rect 418 -376 458 -336
<< metal2 >>
rect -30 464 30 624
rect -30 424 -20 464
rect 20 424 30 464
rect -30 414 30 424
rect 408 -336 468 -326
rect 408 -376 418 -336
rect 458 -376 468 -336
rect 408 -550 468 -376
use tail_source_unit  tail_source_unit_0
timestamp 1798057483
transform 1 0 0 0 1 19
box -592 -543 592 505
<< labels >>
rlabel metal2 -30 564 30 624 0 VBP
port 1 nsew
rlabel metal2 408 -550 468 -490 0 CS
port 2 nsew
rlabel metal1 -618 -100 -558 100 0 VDD
port 3 nsew
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798073322
<< checkpaint >>
rect -1330 2682 2710 2700
rect -1782 2666 2754 2682
rect -1850 2646 2754 2666
rect -1972 2640 2822 2646
rect -2000 -1940 2912 2640
rect -1708 -2000 2848 -1940
<< nwell >>
rect 0 60 912 384
<< nmos >>
rect 218 446 244 646
rect 320 446 346 646
rect 524 446 550 646
rect 626 446 652 646
rect 728 586 754 646
<< pmos >>
rect 218 122 244 322
rect 320 122 346 322
rect 524 122 550 322
rect 626 122 652 322
rect 728 122 754 242
<< ndiff >>
rect 150 632 218 646
rect 150 600 164 632
rect 196 600 218 632
rect 150 446 218 600
rect 244 446 320 646
rect 346 530 414 646
rect 346 498 368 530
rect 400 498 414 530
rect 346 446 414 498
rect 456 530 524 646
rect 456 498 470 530
rect 502 498 524 530
rect 456 446 524 498
rect 550 446 626 646
rect 652 632 728 646
rect 652 600 674 632
rect 706 600 728 632
rect 652 586 728 600
rect 754 632 822 646
rect 754 600 776 632
rect 808 600 822 632
rect 754 586 822 600
rect 652 446 714 586
<< pdiff >>
rect 150 168 218 322
rect 150 136 164 168
rect 196 136 218 168
rect 150 122 218 136
rect 244 216 320 322
rect 244 184 266 216
rect 298 184 320 216
rect 244 122 320 184
rect 346 168 524 322
rect 346 136 419 168
rect 451 136 524 168
rect 346 122 524 136
rect 550 216 626 322
rect 550 184 572 216
rect 604 184 626 216
rect 550 122 626 184
rect 652 242 714 322
rect 652 168 728 242
rect 652 136 674 168
rect 706 136 728 168
rect 652 122 728 136
rect 754 228 822 242
rect 754 196 776 228
rect 808 196 822 228
rect 754 122 822 196
<< ndiffc >>
rect 164 600 196 632
rect 368 498 400 530
rect 470 498 502 530
rect 674 600 706 632
rect 776 600 808 632
<< pdiffc >>
rect 164 136 196 168
rect 266 184 298 216
rect 419 136 451 168
rect 572 184 604 216
rect 674 136 706 168
rect 776 196 808 228
<< psubdiff >>
rect 38 632 108 646
rect 38 600 57 632
rect 89 600 108 632
rect 38 526 108 600
<< nsubdiff >>
rect 48 168 108 242
rect 48 136 62 168
rect 94 136 108 168
rect 48 122 108 136
<< psubdiffcont >>
rect 57 600 89 632
<< nsubdiffcont >>
rect 62 136 94 168
<< poly >>
rect 218 646 244 682
rect 320 646 346 682
rect 524 646 550 682
rect 626 646 652 682
rect 728 646 754 682
rect 218 414 244 446
rect 320 414 346 446
rect 524 414 550 446
rect 201 400 261 414
rect 201 368 215 400
rect 247 368 261 400
rect 201 354 261 368
rect 320 400 550 414
rect 320 368 419 400
rect 451 368 550 400
rect 320 354 550 368
rect 218 322 244 354
rect 320 322 346 354
rect 524 322 550 354
rect 626 414 652 446
rect 728 414 754 586
rect 626 400 754 414
rect 626 368 674 400
rect 706 368 754 400
rect 626 354 754 368
rect 626 322 652 354
rect 728 242 754 354
rect 218 86 244 122
rect 320 86 346 122
rect 524 86 550 122
rect 626 86 652 122
rect 728 86 754 122
<< polycont >>
rect 215 368 247 400
rect 419 368 451 400
rect 674 368 706 400
<< metal1 >>
rect 28 636 716 646
rect 28 632 160 636
rect 200 632 716 636
rect 28 600 57 632
rect 89 600 160 632
rect 200 600 674 632
rect 706 600 716 632
rect 28 596 160 600
rect 200 596 716 600
rect 28 586 716 596
rect 776 632 808 642
rect 282 534 410 544
rect 282 494 292 534
rect 332 530 410 534
rect 332 498 368 530
rect 400 498 410 530
rect 332 494 410 498
rect 282 484 410 494
rect 456 534 516 546
rect 456 494 466 534
rect 506 494 516 534
rect 456 482 516 494
rect 215 400 247 410
rect 215 312 247 368
rect 405 404 465 416
rect 405 364 415 404
rect 455 364 465 404
rect 405 352 465 364
rect 660 404 720 416
rect 660 364 670 404
rect 710 364 720 404
rect 660 352 720 364
rect 776 312 808 600
rect 215 280 808 312
rect 252 220 312 232
rect 252 180 262 220
rect 302 180 312 220
rect 62 168 94 178
rect 62 120 94 136
rect 164 168 196 178
rect 252 168 312 180
rect 558 220 618 232
rect 558 180 568 220
rect 608 180 618 220
rect 776 228 808 280
rect 776 186 808 196
rect 419 168 451 178
rect 558 168 618 180
rect 674 168 706 178
rect 164 120 196 136
rect 419 120 451 136
rect 674 120 706 136
rect 28 110 884 120
rect 28 70 550 110
rect 590 70 884 110
rect 28 60 884 70
<< via1 >>
rect 160 632 200 636
rect 160 600 164 632
rect 164 600 196 632
rect 196 600 200 632
rect 160 596 200 600
rect 292 494 332 534
rect 466 530 506 534
rect 466 498 470 530
rect 470 498 502 530
rect 502 498 506 530
rect 466 494 506 498
rect 415 400 455 404
rect 415 368 419 400
rect 419 368 451 400
rect 451 368 455 400
rect 415 364 455 368
rect 670 400 710 404
rect 670 368 674 400
rect 674 368 706 400
rect 706 368 710 400
rect 670 364 710 368
rect 262 216 302 220
rect 262 184 266 216
rect 266 184 298 216
rect 298 184 302 216
rect 262 180 302 184
rect 568 216 608 220
rect 568 184 572 216
rect 572 184 604 216
rect 604 184 608 216
rect 568 180 608 184
rect 550 70 590 110
<< metal2 >>
rect 150 636 210 666
rect 150 596 160 636
rect 200 596 210 636
rect 150 566 210 596
rect 292 534 332 544
rect 292 232 332 494
rect 456 534 608 546
rect 456 494 466 534
rect 506 494 608 534
rect 456 482 608 494
rect 405 404 465 434
rect 405 364 415 404
rect 455 364 465 404
rect 405 334 465 364
rect 568 232 608 482
rect 670 404 710 700
rect 670 352 710 364
rect 252 220 332 232
rect 252 180 262 220
rect 302 180 332 220
rect 252 168 332 180
rect 558 220 848 232
rect 558 180 568 220
rect 608 180 848 220
rect 558 168 848 180
rect 292 0 332 168
rect 540 110 600 120
rect 540 70 550 110
rect 590 70 600 110
rect 540 60 600 70
rect 550 0 590 60
rect 808 0 848 168
<< via2 >>
rect 160 596 200 636
rect 415 364 455 404
rect 550 70 590 110
<< metal3 >>
rect 0 636 912 640
rect 0 596 160 636
rect 200 596 912 636
rect 0 592 912 596
rect 0 364 415 404
rect 455 364 912 404
rect 0 110 912 114
rect 0 70 550 110
rect 590 70 912 110
rect 0 66 912 70
<< labels >>
rlabel metal2 292 0 332 60 0 WBL
port 1 nsew
rlabel metal2 808 0 848 60 0 WBLB
port 2 nsew
rlabel metal2 550 0 590 60 0 VDD
port 3 nsew
rlabel metal2 670 640 710 700 0 D
port 4 nsew
rlabel metal3 0 364 60 404 0 WE
port 5 nsew
rlabel metal3 0 592 60 640 0 VSS
port 6 nsew
<< end >>

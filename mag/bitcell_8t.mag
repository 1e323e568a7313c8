magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798052725
<< checkpaint >>
rect -2062 -1710 3212 2636
rect -2000 -1860 3150 -1710
rect -2000 -2026 3136 -1860
rect -2000 -2030 3120 -2026
<< nwell >>
rect -62 290 1212 636
<< nmos >>
rect 141 140 167 200
rect 231 140 257 200
rect 399 140 425 200
rect 567 140 593 200
rect 855 140 881 200
rect 1023 140 1049 200
<< pmos >>
rect 399 352 425 412
rect 1023 352 1049 412
<< ndiff >>
rect 40 186 141 200
rect 40 154 54 186
rect 86 154 141 186
rect 40 140 141 154
rect 167 140 231 200
rect 257 186 399 200
rect 257 154 312 186
rect 344 154 399 186
rect 257 140 399 154
rect 425 186 567 200
rect 425 154 480 186
rect 512 154 567 186
rect 425 140 567 154
rect 593 186 694 200
rect 593 154 648 186
rect 680 154 694 186
rect 593 140 694 154
rect 754 186 855 200
rect 754 154 768 186
rect 800 154 855 186
rect 754 140 855 154
rect 881 186 1023 200
rect 881 154 936 186
rect 968 154 1023 186
rect 881 140 1023 154
rect 1049 186 1150 200
rect 1049 154 1104 186
rect 1136 154 1150 186
rect 1049 140 1150 154
<< pdiff >>
rect 298 398 399 412
rect 298 366 312 398
rect 344 366 399 398
rect 298 352 399 366
rect 425 398 526 412
rect 425 366 480 398
rect 512 366 526 398
rect 425 352 526 366
rect 922 398 1023 412
rect 922 366 936 398
rect 968 366 1023 398
rect 922 352 1023 366
rect 1049 398 1150 412
rect 1049 366 1104 398
rect 1136 366 1150 398
rect 1049 352 1150 366
<< ndiffc >>
rect 54 154 86 186
rect 312 154 344 186
rect 480 154 512 186
rect 648 154 680 186
rect 768 154 800 186
rect 936 154 968 186
rect 1104 154 1136 186
<< pdiffc >>
rect 312 366 344 398
rect 480 366 512 398
rect 936 366 968 398
rect 1104 366 1136 398
<< psubdiff >>
rect 0 16 1120 30
rect 0 -16 14 16
rect 1106 -16 1120 16
rect 0 -30 1120 -16
<< nsubdiff >>
rect 0 560 1120 574
rect 0 528 14 560
rect 1106 528 1120 560
rect 0 514 1120 528
<< psubdiffcont >>
rect 14 -16 1106 16
<< nsubdiffcont >>
rect 14 528 1106 560
<< poly >>
rect 1006 472 1066 486
rect 399 412 425 448
rect 1006 440 1020 472
rect 1052 440 1066 472
rect 1006 426 1066 440
rect 1023 412 1049 426
rect 124 398 184 412
rect 124 366 138 398
rect 170 366 184 398
rect 124 352 184 366
rect 141 200 167 352
rect 231 200 257 236
rect 399 200 425 352
rect 550 296 610 310
rect 550 264 564 296
rect 596 264 610 296
rect 550 250 610 264
rect 838 296 898 310
rect 838 264 852 296
rect 884 264 898 296
rect 838 250 898 264
rect 567 200 593 250
rect 855 200 881 250
rect 1023 200 1049 352
rect 141 104 167 140
rect 231 118 257 140
rect 399 118 425 140
rect 231 104 442 118
rect 567 104 593 140
rect 855 104 881 140
rect 1023 104 1049 140
rect 231 88 396 104
rect 244 72 396 88
rect 428 72 442 104
rect 244 58 442 72
<< polycont >>
rect 1020 440 1052 472
rect 138 366 170 398
rect 564 264 596 296
rect 852 264 884 296
rect 396 72 428 104
<< metal1 >>
rect 0 560 1136 570
rect 0 528 14 560
rect 1106 528 1136 560
rect 0 518 1136 528
rect 124 402 184 412
rect 124 362 134 402
rect 174 362 184 402
rect 312 398 344 518
rect 1020 472 1052 482
rect 480 440 1020 472
rect 480 398 512 440
rect 1020 430 1052 440
rect 1104 398 1136 518
rect 302 366 312 398
rect 344 366 354 398
rect 470 366 480 398
rect 512 366 522 398
rect 926 366 936 398
rect 968 366 978 398
rect 1094 366 1104 398
rect 1136 366 1146 398
rect 124 352 184 362
rect 40 190 100 200
rect 40 150 50 190
rect 90 150 100 190
rect 480 186 512 366
rect 550 300 610 310
rect 550 260 560 300
rect 600 260 610 300
rect 550 250 610 260
rect 838 300 898 310
rect 838 260 848 300
rect 888 260 898 300
rect 838 250 898 260
rect 634 190 694 200
rect 302 154 312 186
rect 344 154 354 186
rect 470 154 480 186
rect 512 154 522 186
rect 40 140 100 150
rect 312 26 344 154
rect 634 150 644 190
rect 684 150 694 190
rect 634 140 694 150
rect 754 190 814 200
rect 754 150 764 190
rect 804 150 814 190
rect 936 186 968 366
rect 926 154 936 186
rect 968 154 978 186
rect 1094 154 1104 186
rect 1136 154 1146 186
rect 754 140 814 150
rect 396 104 428 114
rect 936 104 968 154
rect 428 72 968 104
rect 396 62 428 72
rect 1104 26 1136 154
rect 0 16 1136 26
rect 0 -16 14 16
rect 1106 -16 1136 16
rect 0 -26 1136 -16
<< via1 >>
rect 134 398 174 402
rect 134 366 138 398
rect 138 366 170 398
rect 170 366 174 398
rect 134 362 174 366
rect 50 186 90 190
rect 50 154 54 186
rect 54 154 86 186
rect 86 154 90 186
rect 50 150 90 154
rect 560 296 600 300
rect 560 264 564 296
rect 564 264 596 296
rect 596 264 600 296
rect 560 260 600 264
rect 848 296 888 300
rect 848 264 852 296
rect 852 264 884 296
rect 884 264 888 296
rect 848 260 888 264
rect 644 186 684 190
rect 644 154 648 186
rect 648 154 680 186
rect 680 154 684 186
rect 644 150 684 154
rect 764 186 804 190
rect 764 154 768 186
rect 768 154 800 186
rect 800 154 804 186
rect 764 150 804 154
<< metal2 >>
rect 0 402 1120 412
rect 0 362 134 402
rect 174 362 1120 402
rect 0 352 1120 362
rect 0 300 1120 310
rect 0 260 560 300
rect 600 260 848 300
rect 888 260 1120 300
rect 0 250 1120 260
rect 32 190 108 208
rect 32 150 50 190
rect 90 150 108 190
rect 32 132 108 150
rect 626 190 702 208
rect 626 150 644 190
rect 684 150 702 190
rect 626 132 702 150
rect 746 190 822 208
rect 746 150 764 190
rect 804 150 822 190
rect 746 132 822 150
<< via2 >>
rect 50 150 90 190
rect 644 150 684 190
rect 764 150 804 190
<< metal3 >>
rect 40 208 100 544
rect 634 208 694 544
rect 754 208 814 544
rect 32 190 108 208
rect 32 150 50 190
rect 90 150 108 190
rect 32 132 108 150
rect 626 190 702 208
rect 626 150 644 190
rect 684 150 702 190
rect 626 132 702 150
rect 746 190 822 208
rect 746 150 764 190
rect 804 150 822 190
rect 746 132 822 150
rect 40 0 100 132
rect 634 0 694 132
rect 754 0 814 132
<< labels >>
rlabel metal1 480 210 512 230 0 Q
rlabel metal1 936 150 968 170 0 QB
rlabel metal2 0 250 60 310 0 WWL
port 1 nsew
rlabel metal2 0 352 60 412 0 RWL
port 2 nsew
rlabel metal3 634 0 694 60 0 WBL
port 3 nsew
rlabel metal3 754 0 814 60 0 WBLB
port 4 nsew
rlabel metal3 40 0 100 60 0 RBL
port 5 nsew
rlabel metal1 0 -26 60 26 0 VSS
port 6 nsew
rlabel metal1 0 518 60 570 0 VDD
port 7 nsew
<< end >>

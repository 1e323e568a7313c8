magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798073908
<< checkpaint >>
rect -1876 2286 2590 2346
rect -1876 2214 2912 2286
rect -2000 -1928 2912 2214
rect -1876 -2000 2912 -1928
<< nwell >>
rect 258 0 912 286
<< pmos >>
rect 320 130 520 156
<< pdiff >>
rect 320 210 520 224
rect 320 178 334 210
rect 366 178 402 210
rect 434 178 470 210
rect 502 178 520 210
rect 320 156 520 178
rect 320 108 520 130
rect 320 76 334 108
rect 366 76 402 108
rect 434 76 470 108
rect 502 76 520 108
rect 320 62 520 76
<< pdiffc >>
rect 334 178 366 210
rect 402 178 434 210
rect 470 178 502 210
rect 334 76 366 108
rect 402 76 434 108
rect 470 76 502 108
<< nsubdiff >>
rect 755 108 825 127
rect 755 76 774 108
rect 806 76 825 108
rect 755 57 825 76
<< nsubdiffcont >>
rect 774 76 806 108
<< poly >>
rect 640 159 700 173
rect 640 156 654 159
rect 284 130 320 156
rect 520 130 654 156
rect 640 127 654 130
rect 686 127 700 159
rect 640 113 700 127
<< polycont >>
rect 654 127 686 159
<< metal1 >>
rect 320 214 380 216
rect 320 174 330 214
rect 370 210 380 214
rect 370 178 402 210
rect 434 178 470 210
rect 502 178 512 210
rect 370 174 380 178
rect 320 172 380 174
rect 640 163 700 174
rect 640 123 650 163
rect 690 123 700 163
rect 460 112 520 114
rect 640 112 700 123
rect 760 112 820 124
rect 460 108 470 112
rect 324 76 334 108
rect 366 76 402 108
rect 434 76 470 108
rect 460 72 470 76
rect 510 72 520 112
rect 460 70 520 72
rect 760 72 770 112
rect 810 72 820 112
rect 760 60 820 72
<< via1 >>
rect 330 210 370 214
rect 330 178 334 210
rect 334 178 366 210
rect 366 178 370 210
rect 330 174 370 178
rect 650 159 690 163
rect 650 127 654 159
rect 654 127 686 159
rect 686 127 690 159
rect 650 123 690 127
rect 470 108 510 112
rect 470 76 502 108
rect 502 76 510 108
rect 470 72 510 76
rect 770 108 810 112
rect 770 76 774 108
rect 774 76 806 108
rect 806 76 810 108
rect 770 72 810 76
<< metal2 >>
rect 124 214 164 346
rect 124 174 330 214
rect 370 174 380 214
rect 124 0 164 174
rect 550 112 590 346
rect 640 214 700 224
rect 640 174 650 214
rect 690 174 700 214
rect 640 163 700 174
rect 640 123 650 163
rect 690 123 700 163
rect 640 113 700 123
rect 460 72 470 112
rect 510 72 550 112
rect 550 62 590 72
rect 760 112 820 142
rect 760 72 770 112
rect 810 72 820 112
rect 760 42 820 72
<< via2 >>
rect 650 174 690 214
rect 550 72 590 112
rect 770 72 810 112
<< metal3 >>
rect 0 174 650 214
rect 690 174 912 214
rect 0 72 550 112
rect 590 72 770 112
rect 810 72 912 112
<< labels >>
rlabel metal2 124 286 164 346 0 RBL
port 1 nsew
rlabel metal2 550 286 590 346 0 VDD
port 2 nsew
rlabel metal3 0 174 60 214 0 PCB
port 3 nsew
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798074609
<< checkpaint >>
rect -1876 2224 2590 2284
rect -1876 2212 2912 2224
rect -2000 -1980 2912 2212
rect -1876 -2000 2912 -1980
<< nwell >>
rect 178 0 912 224
<< pmos >>
rect 308 62 334 162
rect 410 62 436 162
<< pdiff >>
rect 240 128 308 162
rect 240 96 254 128
rect 286 96 308 128
rect 240 62 308 96
rect 334 128 410 162
rect 334 96 356 128
rect 388 96 410 128
rect 334 62 410 96
rect 436 128 504 162
rect 436 96 458 128
rect 490 96 504 128
rect 436 62 504 96
<< pdiffc >>
rect 254 96 286 128
rect 356 96 388 128
rect 458 96 490 128
<< nsubdiff >>
rect 685 128 755 147
rect 685 96 704 128
rect 736 96 755 128
rect 685 77 755 96
<< nsubdiffcont >>
rect 704 96 736 128
<< poly >>
rect 308 162 334 198
rect 410 162 436 198
rect 308 26 334 62
rect 410 26 436 62
rect 536 56 596 70
rect 536 26 550 56
rect 308 24 550 26
rect 582 24 596 56
rect 308 10 596 24
rect 308 0 566 10
<< polycont >>
rect 550 24 582 56
<< metal1 >>
rect 540 212 600 214
rect 540 208 550 212
rect 254 176 550 208
rect 254 128 286 176
rect 342 132 402 134
rect 244 96 254 128
rect 286 96 296 128
rect 254 86 286 96
rect 342 92 352 132
rect 392 92 402 132
rect 458 128 490 176
rect 540 172 550 176
rect 590 208 600 212
rect 590 176 750 208
rect 590 172 600 176
rect 540 170 600 172
rect 690 128 750 176
rect 448 96 458 128
rect 490 96 500 128
rect 690 96 704 128
rect 736 96 750 128
rect 342 71 402 92
rect 458 86 490 96
rect 690 80 750 96
rect 536 60 596 72
rect 536 20 546 60
rect 586 20 596 60
rect 536 10 596 20
<< via1 >>
rect 352 128 392 132
rect 352 96 356 128
rect 356 96 388 128
rect 388 96 392 128
rect 352 92 392 96
rect 550 172 590 212
rect 546 56 586 60
rect 546 24 550 56
rect 550 24 582 56
rect 582 24 586 56
rect 546 20 586 24
<< metal2 >>
rect 124 132 164 284
rect 550 224 590 284
rect 540 212 600 224
rect 540 172 550 212
rect 590 172 600 212
rect 540 162 600 172
rect 124 92 352 132
rect 392 92 402 132
rect 124 0 164 92
rect 536 60 596 107
rect 536 20 546 60
rect 586 20 596 60
rect 536 11 596 20
<< via2 >>
rect 550 172 590 212
rect 546 20 586 60
<< metal3 >>
rect 0 172 550 212
rect 590 172 912 212
rect 0 20 546 60
rect 586 20 912 60
<< labels >>
rlabel metal2 124 224 164 284 0 RBL
port 1 nsew
rlabel metal2 550 224 590 284 0 VDD
port 2 nsew
rlabel metal3 0 20 60 60 0 PCB
port 3 nsew
<< end >>

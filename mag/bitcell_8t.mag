magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798054581
<< checkpaint >>
rect -1596 2402 2736 2444
rect -1596 2384 2766 2402
rect -1886 2382 2766 2384
rect -1886 2376 2858 2382
rect -2000 2168 2912 2376
rect -2040 -1936 2912 2168
rect -2026 -2024 2912 -1936
rect -2026 -2026 2858 -2024
rect -1886 -2030 2858 -2026
rect -1626 -2032 2858 -2030
rect -1626 -2050 2736 -2032
rect -1596 -2092 2736 -2050
<< nwell >>
rect 404 -92 736 444
<< nmos >>
rect 114 251 174 277
rect 282 251 342 277
rect 798 251 858 277
rect 114 75 174 101
rect 282 75 342 101
rect 798 75 858 101
<< pmos >>
rect 614 251 674 277
rect 466 75 526 101
<< ndiff >>
rect 114 368 174 382
rect 114 336 128 368
rect 160 336 174 368
rect 114 277 174 336
rect 282 368 342 382
rect 282 336 296 368
rect 328 336 342 368
rect 282 277 342 336
rect 114 101 174 251
rect 282 192 342 251
rect 798 368 858 382
rect 798 336 812 368
rect 844 336 858 368
rect 798 277 858 336
rect 282 160 296 192
rect 328 160 342 192
rect 282 101 342 160
rect 798 192 858 251
rect 798 160 812 192
rect 844 160 858 192
rect 114 16 174 75
rect 114 -16 128 16
rect 160 -16 174 16
rect 114 -30 174 -16
rect 282 16 342 75
rect 282 -16 296 16
rect 328 -16 342 16
rect 282 -30 342 -16
rect 798 101 858 160
rect 798 16 858 75
rect 798 -16 812 16
rect 844 -16 858 16
rect 798 -30 858 -16
<< pdiff >>
rect 614 368 674 382
rect 614 336 628 368
rect 660 336 674 368
rect 614 277 674 336
rect 466 192 526 206
rect 466 160 480 192
rect 512 160 526 192
rect 466 101 526 160
rect 614 192 674 251
rect 614 160 628 192
rect 660 160 674 192
rect 614 146 674 160
rect 466 16 526 75
rect 466 -16 480 16
rect 512 -16 526 16
rect 466 -30 526 -16
<< ndiffc >>
rect 128 336 160 368
rect 296 336 328 368
rect 812 336 844 368
rect 296 160 328 192
rect 812 160 844 192
rect 128 -16 160 16
rect 296 -16 328 16
rect 812 -16 844 16
<< pdiffc >>
rect 628 336 660 368
rect 480 160 512 192
rect 628 160 660 192
rect 480 -16 512 16
<< psubdiff >>
rect -40 132 40 168
rect -40 100 -16 132
rect 16 100 40 132
rect -40 64 40 100
<< nsubdiff >>
rect 608 16 680 36
rect 608 -16 628 16
rect 660 -16 680 16
rect 608 -36 680 -16
<< psubdiffcont >>
rect -16 100 16 132
<< nsubdiffcont >>
rect 628 -16 660 16
<< poly >>
rect 22 280 82 294
rect 22 248 36 280
rect 68 277 82 280
rect 374 280 434 294
rect 374 277 388 280
rect 68 251 114 277
rect 174 251 210 277
rect 246 251 282 277
rect 342 251 388 277
rect 68 248 82 251
rect 22 234 82 248
rect 374 248 388 251
rect 420 248 434 280
rect 374 234 434 248
rect 540 280 600 294
rect 540 248 554 280
rect 586 277 600 280
rect 586 251 614 277
rect 674 251 798 277
rect 858 251 894 277
rect 586 248 600 251
rect 540 234 600 248
rect 540 104 600 118
rect 540 101 554 104
rect 78 75 114 101
rect 174 75 282 101
rect 342 75 466 101
rect 526 75 554 101
rect 540 72 554 75
rect 586 72 600 104
rect 540 58 600 72
rect 706 104 766 118
rect 706 72 720 104
rect 752 101 766 104
rect 752 75 798 101
rect 858 75 894 101
rect 752 72 766 75
rect 706 58 766 72
<< polycont >>
rect 36 248 68 280
rect 388 248 420 280
rect 554 248 586 280
rect 554 72 586 104
rect 720 72 752 104
<< metal1 >>
rect 114 372 174 384
rect 114 332 124 372
rect 164 332 174 372
rect 114 320 174 332
rect 282 372 342 384
rect 282 332 292 372
rect 332 332 342 372
rect 282 320 342 332
rect 540 378 600 382
rect 706 378 766 382
rect 540 372 660 378
rect 540 332 550 372
rect 590 368 660 372
rect 706 372 854 378
rect 590 336 628 368
rect 660 336 670 368
rect 590 332 660 336
rect 540 326 660 332
rect 706 332 716 372
rect 756 368 854 372
rect 756 336 812 368
rect 844 336 854 368
rect 756 332 854 336
rect 706 326 854 332
rect 540 322 600 326
rect 706 322 766 326
rect 22 284 82 296
rect 22 244 32 284
rect 72 244 82 284
rect 22 232 82 244
rect 374 284 434 296
rect 374 244 384 284
rect 424 244 434 284
rect 374 232 434 244
rect 480 248 554 280
rect 586 248 596 280
rect 480 192 512 248
rect 286 160 296 192
rect 328 160 480 192
rect 512 160 522 192
rect 618 160 628 192
rect 660 160 812 192
rect 844 160 854 192
rect -26 100 -16 132
rect 16 100 26 132
rect 628 104 660 160
rect -16 26 16 100
rect 544 72 554 104
rect 586 72 660 104
rect 706 108 766 120
rect 706 68 716 108
rect 756 68 766 108
rect 706 56 766 68
rect 374 26 434 30
rect 540 26 600 30
rect -26 20 434 26
rect -26 16 384 20
rect -26 -16 128 16
rect 160 -16 296 16
rect 328 -16 384 16
rect -26 -20 384 -16
rect 424 -20 434 20
rect 480 20 670 26
rect 480 16 550 20
rect 470 -16 480 16
rect 512 -16 550 16
rect -26 -26 434 -20
rect 480 -20 550 -16
rect 590 16 670 20
rect 590 -16 628 16
rect 660 -16 670 16
rect 590 -20 670 -16
rect 480 -26 670 -20
rect 798 20 858 32
rect 798 -20 808 20
rect 848 -20 858 20
rect 374 -30 434 -26
rect 540 -30 600 -26
rect 798 -32 858 -20
<< via1 >>
rect 124 368 164 372
rect 124 336 128 368
rect 128 336 160 368
rect 160 336 164 368
rect 124 332 164 336
rect 292 368 332 372
rect 292 336 296 368
rect 296 336 328 368
rect 328 336 332 368
rect 292 332 332 336
rect 550 332 590 372
rect 716 332 756 372
rect 32 280 72 284
rect 32 248 36 280
rect 36 248 68 280
rect 68 248 72 280
rect 32 244 72 248
rect 384 280 424 284
rect 384 248 388 280
rect 388 248 420 280
rect 420 248 424 280
rect 384 244 424 248
rect 716 104 756 108
rect 716 72 720 104
rect 720 72 752 104
rect 752 72 756 104
rect 716 68 756 72
rect 384 -20 424 20
rect 550 -20 590 20
rect 808 16 848 20
rect 808 -16 812 16
rect 812 -16 844 16
rect 844 -16 848 16
rect 808 -20 848 -16
<< metal2 >>
rect 124 372 164 382
rect 22 284 82 314
rect 22 244 32 284
rect 72 244 82 284
rect 22 214 82 244
rect 124 -30 164 332
rect 292 372 332 382
rect 292 -30 332 332
rect 550 372 590 382
rect 374 284 434 294
rect 374 244 384 284
rect 424 244 434 284
rect 374 196 434 244
rect 374 156 384 196
rect 424 156 434 196
rect 374 146 434 156
rect 374 20 434 50
rect 374 -20 384 20
rect 424 -20 434 20
rect 374 -50 434 -20
rect 550 20 590 332
rect 706 372 766 402
rect 706 332 716 372
rect 756 332 766 372
rect 706 302 766 332
rect 706 196 766 206
rect 706 156 716 196
rect 756 156 766 196
rect 706 108 766 156
rect 706 68 716 108
rect 756 68 766 108
rect 706 58 766 68
rect 550 -30 590 -20
rect 808 20 848 382
rect 808 -30 848 -20
<< via2 >>
rect 32 244 72 284
rect 384 156 424 196
rect 384 -20 424 20
rect 716 332 756 372
rect 716 156 756 196
<< metal3 >>
rect 0 372 912 376
rect 0 332 384 372
rect 424 332 716 372
rect 756 332 912 372
rect 0 328 912 332
rect 0 244 32 284
rect 72 244 912 284
rect 0 156 384 196
rect 424 156 716 196
rect 756 156 912 196
rect 0 20 912 24
rect 0 -20 384 20
rect 424 -20 912 20
rect 0 -24 912 -20
<< via3 >>
rect 384 332 424 372
rect 384 -20 424 20
<< metal4 >>
rect 384 372 424 382
rect 384 20 424 332
rect 384 -30 424 -20
<< labels >>
rlabel metal1 480 196 512 216 0 Q
rlabel metal1 628 136 660 156 0 QB
rlabel metal3 0 156 60 196 0 WWL
port 1 nsew
rlabel metal3 0 244 60 284 0 RWL
port 2 nsew
rlabel metal2 292 146 332 206 0 WBL
port 3 nsew
rlabel metal2 808 146 848 206 0 WBLB
port 4 nsew
rlabel metal2 124 146 164 206 0 RBL
port 5 nsew
rlabel metal2 550 146 590 206 0 VDD
port 6 nsew
rlabel metal3 0 -24 60 24 0 VSS
port 7 nsew
<< end >>

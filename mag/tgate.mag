magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2237 -2622 2629 2378
<< nwell >>
rect -237 -184 629 378
<< hvpsubdiff >>
rect -237 -576 629 -562
rect -237 -608 -223 -576
rect 615 -608 629 -576
rect -237 -622 629 -608
<< hvnsubdiff >>
rect -113 240 505 254
rect -113 208 -99 240
rect 491 208 505 240
rect -113 194 505 208
<< hvpsubdiffcont >>
rect -223 -608 615 -576
<< hvnsubdiffcont >>
rect -99 208 491 240
<< metal1 >>
rect -237 240 629 254
rect -237 208 -99 240
rect 491 208 629 240
rect -237 194 629 208
rect -21 144 21 154
rect -21 104 -20 144
rect 20 104 21 144
rect -21 94 21 104
rect 315 101 357 111
rect 315 61 316 101
rect 356 61 357 101
rect 315 51 357 61
rect -104 -154 -52 -46
rect -237 -214 -52 -154
rect 52 -154 104 -46
rect 226 -154 278 -16
rect 394 -154 446 -16
rect 52 -214 629 -154
rect -109 -322 -57 -214
rect 57 -322 109 -214
rect 341 -352 393 -214
rect 519 -352 571 -214
rect 435 -434 477 -424
rect -21 -472 21 -462
rect -21 -512 -20 -472
rect 20 -512 21 -472
rect 435 -474 436 -434
rect 476 -474 477 -434
rect 435 -484 477 -474
rect -21 -522 21 -512
rect -237 -576 629 -562
rect -237 -608 -223 -576
rect 615 -608 629 -576
rect -237 -622 629 -608
<< via1 >>
rect -20 104 20 144
rect 316 61 356 101
rect -20 -512 20 -472
rect 436 -474 476 -434
<< metal2 >>
rect -237 194 629 254
rect -30 144 30 194
rect -30 104 -20 144
rect 20 104 30 144
rect -30 94 30 104
rect 306 101 366 111
rect 306 61 316 101
rect 356 61 366 101
rect -30 -472 30 -462
rect -30 -512 -20 -472
rect 20 -512 30 -472
rect -30 -562 30 -512
rect 306 -562 366 61
rect 426 -434 486 194
rect 426 -474 436 -434
rect 476 -474 486 -434
rect 426 -484 486 -474
rect -237 -622 366 -562
use tgate_dummy_n  tgate_dummy_n_0
timestamp 1798057483
transform 1 0 456 0 1 -387
box -119 -77 119 77
use tgate_dummy_p  tgate_dummy_p_0
timestamp 1798057483
transform 1 0 336 0 1 19
box -238 -173 238 135
use tgate_main_n  tgate_main_n_0
timestamp 1798057483
transform 1 0 0 0 1 -387
box -113 -115 113 115
use tgate_main_p  tgate_main_p_0
timestamp 1798057483
transform 1 0 0 0 1 19
box -232 -203 232 165
<< labels >>
rlabel metal1 -237 -214 -177 -154 0 A
port 1 nsew
rlabel metal1 569 -214 629 -154 0 B
port 2 nsew
rlabel metal2 -237 194 -177 254 0 CKB
port 3 nsew
rlabel metal2 -237 -622 -177 -562 0 CK
port 4 nsew
rlabel metal1 569 194 629 254 0 VDD
port 5 nsew
rlabel metal1 569 -622 629 -562 0 VSS
port 6 nsew
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798073908
<< checkpaint >>
rect -1876 2622 2912 2694
rect -2000 -1830 2912 2622
rect -1970 -1924 2912 -1830
rect -1962 -1960 2912 -1924
rect -1828 -2000 2912 -1960
<< nwell >>
rect 370 0 912 694
<< nmos >>
rect 248 538 308 564
rect 248 436 308 462
rect 248 334 308 360
rect 248 232 308 258
rect 188 130 308 156
<< pmos >>
rect 432 538 632 564
rect 432 436 492 462
rect 432 334 492 360
rect 432 232 492 258
rect 432 130 672 156
<< ndiff >>
rect 248 618 308 632
rect 248 586 262 618
rect 294 586 308 618
rect 248 564 308 586
rect 248 516 308 538
rect 248 484 262 516
rect 294 484 308 516
rect 248 462 308 484
rect 248 414 308 436
rect 248 382 262 414
rect 294 382 308 414
rect 248 360 308 382
rect 248 312 308 334
rect 248 280 262 312
rect 294 280 308 312
rect 248 258 308 280
rect 248 210 308 232
rect 248 202 262 210
rect 188 178 262 202
rect 294 178 308 210
rect 188 156 308 178
rect 188 108 308 130
rect 188 76 232 108
rect 264 76 308 108
rect 188 62 308 76
<< pdiff >>
rect 432 618 632 632
rect 432 586 446 618
rect 478 586 514 618
rect 546 586 582 618
rect 614 586 632 618
rect 432 564 632 586
rect 432 516 632 538
rect 432 484 446 516
rect 478 492 632 516
rect 478 484 492 492
rect 432 462 492 484
rect 432 414 492 436
rect 432 382 446 414
rect 478 382 492 414
rect 432 360 492 382
rect 432 312 492 334
rect 432 280 446 312
rect 478 280 492 312
rect 432 258 492 280
rect 432 210 492 232
rect 432 178 446 210
rect 478 202 492 210
rect 478 178 672 202
rect 432 156 672 178
rect 432 108 672 130
rect 432 76 446 108
rect 478 76 514 108
rect 546 76 582 108
rect 614 76 672 108
rect 432 62 672 76
<< ndiffc >>
rect 262 586 294 618
rect 262 484 294 516
rect 262 382 294 414
rect 262 280 294 312
rect 262 178 294 210
rect 232 76 264 108
<< pdiffc >>
rect 446 586 478 618
rect 514 586 546 618
rect 582 586 614 618
rect 446 484 478 516
rect 446 382 478 414
rect 446 280 478 312
rect 446 178 478 210
rect 446 76 478 108
rect 514 76 546 108
rect 582 76 614 108
<< psubdiff >>
rect 38 108 118 144
rect 38 76 62 108
rect 94 76 118 108
rect 38 40 118 76
<< nsubdiff >>
rect 715 465 785 484
rect 715 433 734 465
rect 766 433 785 465
rect 715 414 785 433
<< psubdiffcont >>
rect 62 76 94 108
<< nsubdiffcont >>
rect 734 433 766 465
<< poly >>
rect 114 567 174 581
rect 114 535 128 567
rect 160 564 174 567
rect 160 538 248 564
rect 308 538 432 564
rect 632 538 668 564
rect 160 535 174 538
rect 114 521 174 535
rect 114 465 174 479
rect 114 433 128 465
rect 160 462 174 465
rect 530 462 590 475
rect 160 436 248 462
rect 308 436 344 462
rect 396 436 432 462
rect 492 461 590 462
rect 492 436 544 461
rect 160 433 174 436
rect 114 419 174 433
rect 114 363 174 377
rect 114 331 128 363
rect 160 360 174 363
rect 530 429 544 436
rect 576 429 590 461
rect 530 415 590 429
rect 632 363 692 377
rect 632 360 646 363
rect 160 334 248 360
rect 308 334 344 360
rect 396 334 432 360
rect 492 334 646 360
rect 160 331 174 334
rect 114 317 174 331
rect 114 261 174 275
rect 114 229 128 261
rect 160 258 174 261
rect 632 331 646 334
rect 678 331 692 363
rect 632 317 692 331
rect 160 232 248 258
rect 308 232 432 258
rect 492 232 528 258
rect 160 229 174 232
rect 114 215 174 229
rect 340 159 400 173
rect 340 156 354 159
rect 152 130 188 156
rect 308 130 354 156
rect 340 127 354 130
rect 386 156 400 159
rect 386 130 432 156
rect 672 130 708 156
rect 386 127 400 130
rect 340 113 400 127
<< polycont >>
rect 128 535 160 567
rect 128 433 160 465
rect 128 331 160 363
rect 544 429 576 461
rect 128 229 160 261
rect 646 331 678 363
rect 354 127 386 159
<< metal1 >>
rect 248 622 308 632
rect 248 582 258 622
rect 298 582 308 622
rect 720 622 780 624
rect 720 618 730 622
rect 436 586 446 618
rect 478 586 514 618
rect 546 586 582 618
rect 614 586 730 618
rect 114 571 206 573
rect 248 572 308 582
rect 720 582 730 586
rect 770 582 780 622
rect 720 580 780 582
rect 114 531 124 571
rect 164 531 206 571
rect 114 529 206 531
rect 252 484 262 516
rect 294 484 446 516
rect 478 484 488 516
rect 114 469 206 471
rect 114 429 124 469
rect 164 429 206 469
rect 720 469 780 481
rect 114 427 206 429
rect 530 465 622 467
rect 530 425 540 465
rect 580 425 622 465
rect 530 423 622 425
rect 720 429 730 469
rect 770 429 780 469
rect 340 418 400 420
rect 340 414 350 418
rect 252 382 262 414
rect 294 382 350 414
rect 340 378 350 382
rect 390 414 400 418
rect 720 417 780 429
rect 390 382 446 414
rect 478 382 488 414
rect 390 378 400 382
rect 340 376 400 378
rect 114 367 206 369
rect 114 327 124 367
rect 164 327 206 367
rect 114 325 206 327
rect 632 367 724 369
rect 632 327 642 367
rect 682 327 724 367
rect 632 325 724 327
rect 252 280 262 312
rect 294 280 446 312
rect 478 280 488 312
rect 114 265 206 267
rect 114 225 124 265
rect 164 225 206 265
rect 30 214 74 224
rect 114 223 206 225
rect 30 174 32 214
rect 72 174 74 214
rect 30 108 74 174
rect 248 214 308 224
rect 248 174 258 214
rect 298 174 308 214
rect 248 164 308 174
rect 348 214 392 224
rect 348 174 350 214
rect 390 174 392 214
rect 720 214 780 216
rect 720 210 730 214
rect 436 178 446 210
rect 478 178 730 210
rect 348 159 392 174
rect 720 174 730 178
rect 770 174 780 214
rect 720 172 780 174
rect 344 127 354 159
rect 386 127 396 159
rect 218 112 278 122
rect 348 117 392 127
rect 30 76 62 108
rect 94 76 104 108
rect 218 72 228 112
rect 268 72 278 112
rect 500 112 560 114
rect 500 108 510 112
rect 550 108 560 112
rect 436 76 446 108
rect 478 76 510 108
rect 550 76 582 108
rect 614 76 624 108
rect 218 62 278 72
rect 500 72 510 76
rect 550 72 560 76
rect 500 70 560 72
<< via1 >>
rect 258 618 298 622
rect 258 586 262 618
rect 262 586 294 618
rect 294 586 298 618
rect 258 582 298 586
rect 730 582 770 622
rect 124 567 164 571
rect 124 535 128 567
rect 128 535 160 567
rect 160 535 164 567
rect 124 531 164 535
rect 124 465 164 469
rect 124 433 128 465
rect 128 433 160 465
rect 160 433 164 465
rect 124 429 164 433
rect 540 461 580 465
rect 540 429 544 461
rect 544 429 576 461
rect 576 429 580 461
rect 540 425 580 429
rect 730 465 770 469
rect 730 433 734 465
rect 734 433 766 465
rect 766 433 770 465
rect 730 429 770 433
rect 350 378 390 418
rect 124 363 164 367
rect 124 331 128 363
rect 128 331 160 363
rect 160 331 164 363
rect 124 327 164 331
rect 642 363 682 367
rect 642 331 646 363
rect 646 331 678 363
rect 678 331 682 363
rect 642 327 682 331
rect 124 261 164 265
rect 124 229 128 261
rect 128 229 160 261
rect 160 229 164 261
rect 124 225 164 229
rect 32 174 72 214
rect 258 210 298 214
rect 258 178 262 210
rect 262 178 294 210
rect 294 178 298 210
rect 258 174 298 178
rect 350 174 390 214
rect 730 174 770 214
rect 228 108 268 112
rect 228 76 232 108
rect 232 76 264 108
rect 264 76 268 108
rect 228 72 268 76
rect 510 108 550 112
rect 510 76 514 108
rect 514 76 546 108
rect 546 76 550 108
rect 510 72 550 76
<< metal2 >>
rect 124 571 164 694
rect 124 521 164 531
rect 258 622 298 632
rect 114 469 210 479
rect 114 429 124 469
rect 164 429 210 469
rect 114 419 210 429
rect 114 367 210 377
rect 114 327 124 367
rect 164 327 210 367
rect 114 317 210 327
rect 114 225 124 265
rect 164 225 212 265
rect 32 214 72 224
rect 32 80 72 174
rect 172 112 212 225
rect 258 214 298 582
rect 730 622 770 632
rect 540 465 580 479
rect 258 164 298 174
rect 350 418 390 428
rect 350 214 390 378
rect 540 367 580 425
rect 540 317 580 327
rect 642 469 682 479
rect 642 367 682 429
rect 642 317 682 327
rect 730 469 770 582
rect 350 164 390 174
rect 730 214 770 429
rect 730 164 770 174
rect 172 72 228 112
rect 268 72 510 112
rect 550 72 560 112
rect 172 0 212 72
<< via2 >>
rect 124 429 164 469
rect 124 327 164 367
rect 32 174 72 214
rect 730 582 770 622
rect 258 174 298 214
rect 540 327 580 367
rect 642 429 682 469
<< metal3 >>
rect 0 582 730 622
rect 770 582 912 622
rect 0 429 124 469
rect 164 429 642 469
rect 682 429 912 469
rect 0 327 124 367
rect 164 327 540 367
rect 580 327 912 367
rect 0 214 912 218
rect 0 174 32 214
rect 72 174 258 214
rect 298 174 912 214
rect 0 170 912 174
<< labels >>
rlabel metal2 124 634 164 694 0 RBL
port 1 nsew
rlabel metal2 172 0 212 60 0 Q
port 2 nsew
rlabel metal3 0 429 60 469 0 RCLK
port 3 nsew
rlabel metal3 0 327 60 367 0 RCLKB
port 4 nsew
rlabel metal3 0 582 60 622 0 VDD
port 5 nsew
rlabel metal3 0 170 60 218 0 VSS
port 6 nsew
<< end >>

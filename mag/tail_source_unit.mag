magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2592 -2543 2592 2524
<< nwell >>
rect -592 -543 592 505
<< hvpmos >>
rect -400 -419 400 381
<< hvpdiff >>
rect -468 367 -400 381
rect -468 -405 -454 367
rect -422 -405 -400 367
rect -468 -419 -400 -405
rect 400 367 468 381
rect 400 -405 422 367
rect 454 -405 468 367
rect 400 -419 468 -405
<< hvpdiffc >>
rect -454 -405 -422 367
rect 422 -405 454 367
<< poly >>
rect -400 441 400 455
rect -400 409 -386 441
rect 386 409 400 441
rect -400 381 400 409
rect -400 -455 400 -419
<< polycont >>
rect -386 409 386 441
<< metal1 >>
rect -396 409 -386 441
rect 386 409 396 441
rect -464 -405 -454 367
rect -422 -405 -412 367
rect 412 -405 422 367
rect 454 -405 464 367
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 4.0 l 4.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>

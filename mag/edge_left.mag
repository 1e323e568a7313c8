magic
tech ihp-sg13g2
timestamp 1798010141
<< checkpaint >>
rect -1090 1374 1966 2030
rect -1371 -564 1966 1374
rect -1371 -1337 1371 -564
<< metal2 >>
rect -15 344 15 466
rect 204 -312 234 -297
rect 204 -332 209 -312
rect 229 -332 234 -312
rect 204 -337 234 -332
<< via2 >>
rect -10 314 10 334
rect 209 -332 229 -312
<< metal3 >>
rect -15 334 234 339
rect -15 314 -10 334
rect 10 314 234 334
rect -15 309 234 314
rect 204 -312 234 309
rect 204 -332 209 -312
rect 229 -332 234 -312
rect 204 -337 234 -332
use bias_diode  bias_diode_0
timestamp 1798010140
transform 1 0 0 0 1 0
box -371 -337 371 374
use cascode_mirror  cascode_mirror_0
timestamp 1798010140
transform 1 0 438 0 1 733
box -528 -297 528 297
<< labels >>
rlabel metal2 -15 1000 15 1030 0 IBIAS
port 1 nsew
rlabel metal2 -15 374 15 436 0 VBP
port 2 nsew
rlabel metal1 -309 -50 -279 50 0 VDD
port 3 nsew
rlabel metal1 936 683 966 783 0 VSS
port 4 nsew
<< end >>

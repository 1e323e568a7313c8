magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2400 2200 2400 2274
rect -2468 -2219 2468 2200
rect -2400 -2255 2400 -2219
<< hvnmos >>
rect -400 -219 400 181
<< hvndiff >>
rect -468 167 -400 181
rect -468 -205 -454 167
rect -422 -205 -400 167
rect -468 -219 -400 -205
rect 400 167 468 181
rect 400 -205 422 167
rect 454 -205 468 167
rect 400 -219 468 -205
<< hvndiffc >>
rect -454 -205 -422 167
rect 422 -205 454 167
<< poly >>
rect -400 241 400 255
rect -400 209 -386 241
rect 386 209 400 241
rect -400 181 400 209
rect -400 -255 400 -219
<< polycont >>
rect -386 209 386 241
<< metal1 >>
rect -396 209 -386 241
rect 386 209 396 241
rect -464 -205 -454 167
rect -422 -205 -412 167
rect 412 -205 422 167
rect 454 -205 464 167
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 2.0 l 4.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

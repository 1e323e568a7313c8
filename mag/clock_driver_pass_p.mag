magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798021257
<< checkpaint >>
rect -2232 -2174 2232 2193
<< nwell >>
rect -232 -155 232 193
<< hvpmos >>
rect -40 -31 40 69
<< hvpdiff >>
rect -108 55 -40 69
rect -108 -17 -94 55
rect -62 -17 -40 55
rect -108 -31 -40 -17
rect 40 55 108 69
rect 40 -17 62 55
rect 94 -17 108 55
rect 40 -31 108 -17
<< hvpdiffc >>
rect -94 -17 -62 55
rect 62 -17 94 55
<< poly >>
rect -40 69 40 105
rect -40 -59 40 -31
rect -40 -91 -26 -59
rect 26 -91 40 -59
rect -40 -105 40 -91
<< polycont >>
rect -26 -91 26 -59
<< metal1 >>
rect -104 -17 -94 55
rect -62 -17 -52 55
rect 52 -17 62 55
rect 94 -17 104 55
rect -36 -91 -26 -59
rect 26 -91 36 -59
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 0.5 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>

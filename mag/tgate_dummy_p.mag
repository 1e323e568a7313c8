magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2238 -2173 2238 2154
<< nwell >>
rect -238 -173 238 135
<< hvpmos >>
rect -40 -36 40 -2
<< hvpdiff >>
rect -114 -2 -54 11
rect 54 -2 114 11
rect -114 -3 -40 -2
rect -114 -35 -100 -3
rect -68 -35 -40 -3
rect -114 -36 -40 -35
rect 40 -3 114 -2
rect 40 -35 68 -3
rect 100 -35 114 -3
rect 40 -36 114 -35
rect -114 -49 -54 -36
rect 54 -49 114 -36
<< hvpdiffc >>
rect -100 -35 -68 -3
rect 68 -35 100 -3
<< poly >>
rect -40 58 40 72
rect -40 26 -26 58
rect 26 26 40 58
rect -40 -2 40 26
rect -40 -72 40 -36
<< polycont >>
rect -26 26 26 58
<< metal1 >>
rect -36 26 -26 58
rect 26 26 36 58
rect -110 -35 -100 -3
rect -68 -35 -58 -3
rect 58 -35 68 -3
rect 100 -35 110 -3
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 0.17 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 0
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2045 2049 2045 2077
rect -2119 -2030 2119 2049
rect -2045 -2096 2045 -2030
<< hvnmos >>
rect -45 -3 45 41
<< hvndiff >>
rect -119 41 -59 49
rect 59 41 119 49
rect -119 35 -45 41
rect -119 3 -105 35
rect -73 3 -45 35
rect -119 -3 -45 3
rect 45 35 119 41
rect 45 3 73 35
rect 105 3 119 35
rect 45 -3 119 3
rect -119 -11 -59 -3
rect 59 -11 119 -3
<< hvndiffc >>
rect -105 3 -73 35
rect 73 3 105 35
<< poly >>
rect -45 41 45 77
rect -45 -31 45 -3
rect -45 -63 -31 -31
rect 31 -63 45 -31
rect -45 -77 45 -63
<< polycont >>
rect -31 -63 31 -31
<< metal1 >>
rect -115 3 -105 35
rect -73 3 -63 35
rect 63 3 73 35
rect 105 3 115 35
rect -41 -63 -31 -31
rect 31 -63 41 -31
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 0.22 l 0.45 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

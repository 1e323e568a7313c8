magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2045 2100 2045 2174
rect -2113 -2119 2113 2100
rect -2045 -2155 2045 -2119
<< hvnmos >>
rect -45 -119 45 81
<< hvndiff >>
rect -113 67 -45 81
rect -113 -105 -99 67
rect -67 -105 -45 67
rect -113 -119 -45 -105
rect 45 67 113 81
rect 45 -105 67 67
rect 99 -105 113 67
rect 45 -119 113 -105
<< hvndiffc >>
rect -99 -105 -67 67
rect 67 -105 99 67
<< poly >>
rect -45 141 45 155
rect -45 109 -31 141
rect 31 109 45 141
rect -45 81 45 109
rect -45 -155 45 -119
<< polycont >>
rect -31 109 31 141
<< metal1 >>
rect -41 109 -31 141
rect 31 109 41 141
rect -109 -105 -99 67
rect -67 -105 -57 67
rect 57 -105 67 67
rect 99 -105 109 67
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 1.0 l 0.45 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

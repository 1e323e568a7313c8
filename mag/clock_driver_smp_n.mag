magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798021257
<< checkpaint >>
rect -2045 2150 2045 2224
rect -2113 -2169 2113 2150
rect -2045 -2205 2045 -2169
<< hvnmos >>
rect -45 -169 45 131
<< hvndiff >>
rect -113 117 -45 131
rect -113 -155 -99 117
rect -67 -155 -45 117
rect -113 -169 -45 -155
rect 45 117 113 131
rect 45 -155 67 117
rect 99 -155 113 117
rect 45 -169 113 -155
<< hvndiffc >>
rect -99 -155 -67 117
rect 67 -155 99 117
<< poly >>
rect -45 191 45 205
rect -45 159 -31 191
rect 31 159 45 191
rect -45 131 45 159
rect -45 -205 45 -169
<< polycont >>
rect -31 159 31 191
<< metal1 >>
rect -41 159 -31 191
rect 31 159 41 191
rect -109 -155 -99 117
rect -67 -155 -57 117
rect 57 -155 67 117
rect 99 -155 109 117
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 1.5 l 0.45 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

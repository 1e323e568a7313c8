magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2045 2080 2045 2154
rect -2113 -2099 2113 2080
rect -2045 -2135 2045 -2099
<< hvnmos >>
rect -45 -99 45 61
<< hvndiff >>
rect -113 47 -45 61
rect -113 -85 -99 47
rect -67 -85 -45 47
rect -113 -99 -45 -85
rect 45 47 113 61
rect 45 -85 67 47
rect 99 -85 113 47
rect 45 -99 113 -85
<< hvndiffc >>
rect -99 -85 -67 47
rect 67 -85 99 47
<< poly >>
rect -45 121 45 135
rect -45 89 -31 121
rect 31 89 45 121
rect -45 61 45 89
rect -45 -135 45 -99
<< polycont >>
rect -31 89 31 121
<< metal1 >>
rect -41 89 -31 121
rect 31 89 41 121
rect -109 -85 -99 47
rect -67 -85 -57 47
rect 57 -85 67 47
rect 99 -85 109 47
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 0.8 l 0.45 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

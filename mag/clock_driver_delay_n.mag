magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798021257
<< checkpaint >>
rect -2045 2050 2045 2124
rect -2113 -2069 2113 2050
rect -2045 -2105 2045 -2069
<< hvnmos >>
rect -45 -69 45 31
<< hvndiff >>
rect -113 17 -45 31
rect -113 -55 -99 17
rect -67 -55 -45 17
rect -113 -69 -45 -55
rect 45 17 113 31
rect 45 -55 67 17
rect 99 -55 113 17
rect 45 -69 113 -55
<< hvndiffc >>
rect -99 -55 -67 17
rect 67 -55 99 17
<< poly >>
rect -45 91 45 105
rect -45 59 -31 91
rect 31 59 45 91
rect -45 31 45 59
rect -45 -105 45 -69
<< polycont >>
rect -31 59 31 91
<< metal1 >>
rect -41 59 -31 91
rect 31 59 41 91
rect -109 -55 -99 17
rect -67 -55 -57 17
rect 57 -55 67 17
rect 99 -55 109 17
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 0.5 l 0.45 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

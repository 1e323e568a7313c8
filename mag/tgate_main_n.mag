magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2045 2079 2045 2115
rect -2113 -2060 2113 2079
rect -2045 -2134 2045 -2060
<< hvnmos >>
rect -45 -41 45 79
<< hvndiff >>
rect -113 65 -45 79
rect -113 -27 -99 65
rect -67 -27 -45 65
rect -113 -41 -45 -27
rect 45 65 113 79
rect 45 -27 67 65
rect 99 -27 113 65
rect 45 -41 113 -27
<< hvndiffc >>
rect -99 -27 -67 65
rect 67 -27 99 65
<< poly >>
rect -45 79 45 115
rect -45 -69 45 -41
rect -45 -101 -31 -69
rect 31 -101 45 -69
rect -45 -115 45 -101
<< polycont >>
rect -31 -101 31 -69
<< metal1 >>
rect -109 -27 -99 65
rect -67 -27 -57 65
rect 57 -27 67 65
rect 99 -27 109 65
rect -41 -101 -31 -69
rect 31 -101 41 -69
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 0.6 l 0.45 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 0 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

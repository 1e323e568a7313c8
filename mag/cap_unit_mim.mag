magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2523 -2523 2523 2523
<< metal5 >>
rect -523 -523 523 523
<< mimcap >>
rect -403 363 403 403
rect -403 -363 -363 363
rect 363 -363 403 363
rect -403 -403 403 -363
<< mimcapcontact >>
rect -363 -363 363 363
<< properties >>
string FIXED_BBOX -523 -523 523 523
string gencell cap_cmim
string library sg13g2
string parameters w 4.03 l 4.03 val 27.424 carea 1.50 cperi 0.19 class capacitor compatible {cap_cmim cap_rfcmim} nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 tabwidth 1.0 upcontact 0 bconnect 1 tconnect 1 ccov 100 doports 0 guard 0
<< end >>

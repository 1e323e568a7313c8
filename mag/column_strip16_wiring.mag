magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798146687
<< checkpaint >>
rect -2228 7368 1848 8024
rect -4130 6558 1848 7368
rect -4718 4194 1848 6558
rect 36822 4194 40898 4202
rect -4718 2482 2030 4194
rect -4710 -1816 2030 2482
rect 36400 -1816 40898 4194
rect 36622 -1824 40898 -1816
rect 36822 -2132 40898 -1824
<< metal1 >>
rect -220 6006 -160 6016
rect -220 5966 -210 6006
rect -170 5966 -160 6006
rect -220 5956 -160 5966
rect -2710 4540 -2650 4550
rect -2710 4500 -2700 4540
rect -2660 4500 -2650 4540
rect -2710 4490 -2650 4500
rect 38630 234 38690 244
rect 38630 194 38640 234
rect 38680 194 38690 234
rect 38630 184 38690 194
rect 38830 -74 38890 -64
rect 38830 -114 38840 -74
rect 38880 -114 38890 -74
rect 38830 -124 38890 -114
<< via1 >>
rect -210 5966 -170 6006
rect -2700 4500 -2660 4540
rect 38640 194 38680 234
rect 38840 -114 38880 -74
<< metal2 >>
rect -228 6006 -152 6024
rect -228 5966 -210 6006
rect -170 5966 -152 6006
rect -228 5948 -152 5966
rect -2130 5350 -2054 5368
rect -2130 5310 -2112 5350
rect -2072 5310 -2054 5350
rect -2130 5292 -2054 5310
rect -2718 4540 -2642 4558
rect -2718 4500 -2700 4540
rect -2660 4500 -2642 4540
rect -2718 4482 -2642 4500
rect 38622 234 38698 252
rect 38622 194 38640 234
rect 38680 194 38698 234
rect 38622 176 38698 194
rect 38822 -74 38898 -56
rect 38822 -114 38840 -74
rect 38880 -114 38898 -74
rect 38822 -132 38898 -114
<< via2 >>
rect -210 5966 -170 6006
rect -2112 5310 -2072 5350
rect -2700 4500 -2660 4540
rect 38640 194 38680 234
rect 38840 -114 38880 -74
<< metal3 >>
rect -228 6006 -152 6024
rect -228 5966 -210 6006
rect -170 5966 -152 6006
rect -228 5948 -152 5966
rect -2130 5350 -2054 5368
rect -2130 5310 -2112 5350
rect -2072 5310 -2054 5350
rect -2130 5292 -2054 5310
rect -2718 4540 -2642 4558
rect -2718 4500 -2700 4540
rect -2660 4500 -2642 4540
rect -2718 4482 -2642 4500
rect -989 1218 -929 3676
rect -997 1200 -921 1218
rect -997 1160 -979 1200
rect -939 1160 -921 1200
rect -997 1142 -921 1160
rect -509 1058 -449 3676
rect -220 2202 -160 5948
rect -228 2184 -152 2202
rect -228 2144 -210 2184
rect -170 2144 -152 2184
rect -228 2126 -152 2144
rect 38822 2184 38898 2202
rect 38822 2144 38840 2184
rect 38880 2144 38898 2184
rect 38822 2126 38898 2144
rect -517 1040 -441 1058
rect -517 1000 -499 1040
rect -459 1000 -441 1040
rect -517 982 -441 1000
rect 38622 234 38698 252
rect 38622 194 38640 234
rect 38680 194 38698 234
rect 38622 176 38698 194
rect 38830 -56 38890 2126
rect 38822 -74 38898 -56
rect 38822 -114 38840 -74
rect 38880 -114 38898 -74
rect 38822 -132 38898 -114
<< via3 >>
rect -2112 5310 -2072 5350
rect -2700 4500 -2660 4540
rect -979 1160 -939 1200
rect -210 2144 -170 2184
rect 38840 2144 38880 2184
rect -499 1000 -459 1040
rect 38640 194 38680 234
<< metal4 >>
rect -2130 5350 -2054 5368
rect -2130 5310 -2112 5350
rect -2072 5310 -2054 5350
rect -2130 5292 -2054 5310
rect -2718 4540 -2642 4558
rect -2718 4500 -2700 4540
rect -2660 4500 -2642 4540
rect -2718 4482 -2642 4500
rect -2710 244 -2650 4482
rect -2122 394 -2062 5292
rect -228 2194 -152 2202
rect 38822 2194 38898 2202
rect -228 2184 30 2194
rect -228 2144 -210 2184
rect -170 2144 30 2184
rect -228 2134 30 2144
rect 38400 2184 38898 2194
rect 38400 2144 38840 2184
rect 38880 2144 38898 2184
rect 38400 2134 38898 2144
rect -228 2126 -152 2134
rect 38822 2126 38898 2134
rect -997 1210 -921 1218
rect -997 1200 30 1210
rect -997 1160 -979 1200
rect -939 1160 30 1200
rect -997 1150 30 1160
rect -997 1142 -921 1150
rect -517 1050 -441 1058
rect -517 1040 30 1050
rect -517 1000 -499 1040
rect -459 1000 30 1040
rect -517 990 30 1000
rect -517 982 -441 990
rect -2122 334 30 394
rect 38622 244 38698 252
rect -2710 184 30 244
rect 38400 234 38698 244
rect 38400 194 38640 234
rect 38680 194 38698 234
rect 38400 184 38698 194
rect 38622 176 38698 184
<< end >>

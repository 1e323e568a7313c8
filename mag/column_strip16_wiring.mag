magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798057483
<< checkpaint >>
rect -2228 7678 1848 8334
rect -4130 6868 1848 7678
rect -4718 4258 1848 6868
rect -4718 4202 1840 4258
rect -4718 4194 1848 4202
rect 36822 4194 40898 4202
rect -4718 2792 2030 4194
rect -4710 -1816 2030 2792
rect 36400 -1816 40898 4194
rect 36622 -1824 40898 -1816
rect 36822 -2132 40898 -1824
<< metal1 >>
rect -220 6316 -160 6326
rect -220 6276 -210 6316
rect -170 6276 -160 6316
rect -220 6266 -160 6276
rect -2710 4850 -2650 4860
rect -2710 4810 -2700 4850
rect -2660 4810 -2650 4850
rect -2710 4800 -2650 4810
rect 38630 234 38690 244
rect 38630 194 38640 234
rect 38680 194 38690 234
rect 38630 184 38690 194
rect 38830 -74 38890 -64
rect 38830 -114 38840 -74
rect 38880 -114 38890 -74
rect 38830 -124 38890 -114
<< via1 >>
rect -210 6276 -170 6316
rect -2700 4810 -2660 4850
rect 38640 194 38680 234
rect 38840 -114 38880 -74
<< metal2 >>
rect -228 6316 -152 6334
rect -228 6276 -210 6316
rect -170 6276 -152 6316
rect -228 6258 -152 6276
rect -2130 5660 -2054 5678
rect -2130 5620 -2112 5660
rect -2072 5620 -2054 5660
rect -2130 5602 -2054 5620
rect -2718 4850 -2642 4868
rect -2718 4810 -2700 4850
rect -2660 4810 -2642 4850
rect -2718 4792 -2642 4810
rect 38622 234 38698 252
rect 38622 194 38640 234
rect 38680 194 38698 234
rect 38622 176 38698 194
rect 38822 -74 38898 -56
rect 38822 -114 38840 -74
rect 38880 -114 38898 -74
rect 38822 -132 38898 -114
<< via2 >>
rect -210 6276 -170 6316
rect -2112 5620 -2072 5660
rect -2700 4810 -2660 4850
rect 38640 194 38680 234
rect 38840 -114 38880 -74
<< metal3 >>
rect -228 6316 -152 6334
rect -228 6276 -210 6316
rect -170 6276 -152 6316
rect -228 6258 -152 6276
rect -2130 5660 -2054 5678
rect -2130 5620 -2112 5660
rect -2072 5620 -2054 5660
rect -2130 5602 -2054 5620
rect -2718 4850 -2642 4868
rect -2718 4810 -2700 4850
rect -2660 4810 -2642 4850
rect -2718 4792 -2642 4810
rect -989 1218 -929 3986
rect -997 1200 -921 1218
rect -997 1160 -979 1200
rect -939 1160 -921 1200
rect -997 1142 -921 1160
rect -509 1058 -449 3986
rect -220 2202 -160 6258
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
rect -2112 5620 -2072 5660
rect -2700 4810 -2660 4850
rect -979 1160 -939 1200
rect -210 2144 -170 2184
rect 38840 2144 38880 2184
rect -499 1000 -459 1040
rect 38640 194 38680 234
<< metal4 >>
rect -2130 5660 -2054 5678
rect -2130 5620 -2112 5660
rect -2072 5620 -2054 5660
rect -2130 5602 -2054 5620
rect -2718 4850 -2642 4868
rect -2718 4810 -2700 4850
rect -2660 4810 -2642 4850
rect -2718 4792 -2642 4810
rect -2710 244 -2650 4792
rect -2122 394 -2062 5602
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

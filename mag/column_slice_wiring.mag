magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798164368
<< checkpaint >>
rect -1980 7527 4370 8580
rect -1988 4194 4370 7527
rect -2000 -1940 4400 4194
rect -1860 -1978 3024 -1940
rect -1860 -2000 3016 -1978
<< nwell >>
rect 578 926 1140 986
<< hvpsubdiff >>
rect 140 992 200 1006
rect 140 920 154 992
rect 186 920 200 992
rect 140 906 200 920
<< hvpsubdiffcont >>
rect 154 920 186 992
<< metal1 >>
rect 370 2184 430 2194
rect 140 1832 200 2154
rect 370 2144 380 2184
rect 420 2144 430 2184
rect 370 2134 430 2144
rect 548 1820 608 1830
rect 548 1780 558 1820
rect 598 1780 608 1820
rect 548 1770 608 1780
rect 548 1456 608 1466
rect 548 1416 558 1456
rect 598 1416 608 1456
rect 548 1406 608 1416
rect 996 1196 1078 1256
rect 548 1080 608 1090
rect 548 1040 558 1080
rect 598 1040 608 1080
rect 548 1030 608 1040
rect 140 992 200 1006
rect 140 920 154 992
rect 186 920 200 992
rect 140 906 200 920
rect 548 880 608 890
rect 548 840 558 880
rect 598 840 608 880
rect 548 830 608 840
rect 996 496 1078 556
rect 2172 544 2232 554
rect 2172 504 2182 544
rect 2222 504 2232 544
rect 2172 494 2232 504
rect 1870 234 1930 244
rect 1870 194 1880 234
rect 1920 194 1930 234
rect 1870 184 1930 194
rect 548 110 608 120
rect 548 70 558 110
rect 598 70 608 110
rect 548 60 608 70
<< via1 >>
rect 380 2144 420 2184
rect 558 1780 598 1820
rect 558 1416 598 1456
rect 558 1040 598 1080
rect 558 840 598 880
rect 2182 504 2222 544
rect 1880 194 1920 234
rect 558 70 598 110
<< metal2 >>
rect 868 6330 928 6370
rect 868 6290 878 6330
rect 918 6290 928 6330
rect 868 6230 928 6290
rect 974 4516 1034 4526
rect 974 4476 984 4516
rect 1024 4476 1034 4516
rect 974 4466 1034 4476
rect 1470 3716 1546 3734
rect 1470 3676 1488 3716
rect 1528 3676 1546 3716
rect 1470 3658 1546 3676
rect 362 2184 438 2202
rect 362 2144 380 2184
rect 420 2144 438 2184
rect 362 2126 438 2144
rect 742 2037 818 2045
rect 868 2037 928 3446
rect 1128 3262 1188 3506
rect 1308 3414 1368 3476
rect 1958 3414 2034 3422
rect 1308 3404 2034 3414
rect 1308 3364 1976 3404
rect 2016 3364 2034 3404
rect 1308 3354 2034 3364
rect 1958 3346 2034 3354
rect 1958 2037 2034 2045
rect 742 2027 2034 2037
rect 742 1987 760 2027
rect 800 1987 1976 2027
rect 2016 1987 2034 2027
rect 742 1977 2034 1987
rect 742 1969 818 1977
rect 1958 1969 2034 1977
rect 540 1820 616 1838
rect 540 1780 558 1820
rect 598 1780 616 1820
rect 540 1762 616 1780
rect 540 1456 616 1474
rect 540 1416 558 1456
rect 598 1416 616 1456
rect 540 1398 616 1416
rect 132 1200 208 1218
rect 132 1160 150 1200
rect 190 1160 208 1200
rect 132 1142 208 1160
rect 540 1080 616 1098
rect 540 1040 558 1080
rect 598 1040 616 1080
rect 540 1022 616 1040
rect 948 1040 1024 1058
rect 948 1000 966 1040
rect 1006 1000 1024 1040
rect 948 982 1024 1000
rect 540 880 616 898
rect 540 840 558 880
rect 598 840 616 880
rect 540 822 616 840
rect 140 0 200 726
rect 540 110 616 128
rect 540 70 558 110
rect 598 70 616 110
rect 956 98 1016 866
rect 2156 822 2232 840
rect 2156 782 2174 822
rect 2214 782 2232 822
rect 2156 764 2232 782
rect 2164 544 2240 562
rect 2164 504 2182 544
rect 2222 504 2240 544
rect 2164 486 2240 504
rect 1080 384 1156 402
rect 1080 344 1098 384
rect 1138 344 1156 384
rect 1080 326 1156 344
rect 1862 234 1938 252
rect 1862 194 1880 234
rect 1920 194 1938 234
rect 1862 176 1938 194
rect 540 52 616 70
rect 948 80 1024 98
rect 948 40 966 80
rect 1006 40 1024 80
rect 948 22 1024 40
rect 956 0 1016 22
<< via2 >>
rect 878 6290 918 6330
rect 984 4476 1024 4516
rect 1488 3676 1528 3716
rect 380 2144 420 2184
rect 1976 3364 2016 3404
rect 760 1987 800 2027
rect 1976 1987 2016 2027
rect 558 1780 598 1820
rect 150 1160 190 1200
rect 558 1040 598 1080
rect 966 1000 1006 1040
rect 558 840 598 880
rect 558 70 598 110
rect 2174 782 2214 822
rect 2182 504 2222 544
rect 1098 344 1138 384
rect 1880 194 1920 234
rect 966 40 1006 80
<< metal3 >>
rect 20 1090 80 6580
rect 128 6500 300 6580
rect 128 6460 194 6500
rect 234 6460 300 6500
rect 128 4442 300 6460
rect 2190 6500 2370 6580
rect 2190 6460 2250 6500
rect 2290 6460 2370 6500
rect 860 6330 936 6348
rect 860 6290 878 6330
rect 918 6290 936 6330
rect 860 6272 936 6290
rect 966 4516 1042 4534
rect 966 4476 984 4516
rect 1024 4476 1042 4516
rect 966 4458 1042 4476
rect 128 4402 194 4442
rect 234 4402 300 4442
rect 128 2384 300 4402
rect 128 2344 194 2384
rect 234 2344 300 2384
rect 128 2264 300 2344
rect 974 2342 1034 4458
rect 1470 3716 1546 3734
rect 1470 3676 1488 3716
rect 1528 3676 1546 3716
rect 1470 3658 1546 3676
rect 966 2334 1042 2342
rect 548 2324 1042 2334
rect 548 2284 984 2324
rect 1024 2284 1042 2324
rect 548 2274 1042 2284
rect 362 2184 438 2202
rect 362 2144 380 2184
rect 420 2144 438 2184
rect 362 2126 438 2144
rect 548 1838 608 2274
rect 966 2266 1042 2274
rect 742 2027 818 2045
rect 742 1987 760 2027
rect 800 1987 818 2027
rect 742 1969 818 1987
rect 540 1820 616 1838
rect 540 1780 558 1820
rect 598 1780 616 1820
rect 540 1762 616 1780
rect 132 1200 208 1218
rect 132 1160 150 1200
rect 190 1160 208 1200
rect 132 1142 208 1160
rect 540 1090 616 1098
rect 20 1080 616 1090
rect 20 1040 558 1080
rect 598 1040 616 1080
rect 20 1030 616 1040
rect 540 1022 616 1030
rect 540 890 616 898
rect 750 890 810 1969
rect 948 1040 1024 1058
rect 948 1000 966 1040
rect 1006 1000 1024 1040
rect 948 982 1024 1000
rect 540 880 810 890
rect 540 840 558 880
rect 598 840 810 880
rect 540 830 810 840
rect 540 822 616 830
rect 1080 394 1156 402
rect 1478 394 1538 3658
rect 2190 3566 2370 6460
rect 2190 3526 2250 3566
rect 2290 3526 2370 3566
rect 2190 3446 2370 3526
rect 1958 3404 2034 3422
rect 1958 3364 1976 3404
rect 2016 3364 2034 3404
rect 1958 3346 2034 3364
rect 1966 3262 2026 3346
rect 1966 2045 2026 2194
rect 1958 2027 2034 2045
rect 1958 1987 1976 2027
rect 2016 1987 2034 2027
rect 1958 1969 2034 1987
rect 2156 832 2232 840
rect 2050 822 2232 832
rect 2050 782 2174 822
rect 2214 782 2232 822
rect 2050 772 2232 782
rect 2050 402 2110 772
rect 2156 764 2232 772
rect 2164 544 2240 562
rect 2164 504 2182 544
rect 2222 504 2240 544
rect 2164 486 2240 504
rect 1080 384 1538 394
rect 1080 344 1098 384
rect 1138 344 1538 384
rect 1080 334 1538 344
rect 2042 384 2118 402
rect 2042 344 2060 384
rect 2100 344 2118 384
rect 1080 326 1156 334
rect 2042 326 2118 344
rect 1862 234 1938 252
rect 1862 194 1880 234
rect 1920 194 1938 234
rect 1862 176 1938 194
rect 540 110 616 128
rect 540 70 558 110
rect 598 70 616 110
rect 540 52 616 70
rect 948 80 1024 98
rect 948 40 966 80
rect 1006 40 1024 80
rect 948 22 1024 40
rect 956 0 1016 22
<< via3 >>
rect 194 6460 234 6500
rect 2250 6460 2290 6500
rect 878 6290 918 6330
rect 194 4402 234 4442
rect 194 2344 234 2384
rect 984 2284 1024 2324
rect 380 2144 420 2184
rect 150 1160 190 1200
rect 966 1000 1006 1040
rect 2250 3526 2290 3566
rect 2182 504 2222 544
rect 2060 344 2100 384
rect 1880 194 1920 234
rect 558 70 598 110
<< metal4 >>
rect 20 6500 300 6580
rect 20 6460 194 6500
rect 234 6460 300 6500
rect 20 5505 300 6460
rect 2190 6500 2350 6580
rect 2190 6460 2250 6500
rect 2290 6460 2350 6500
rect 860 6330 936 6348
rect 860 6290 878 6330
rect 918 6290 936 6330
rect 860 6272 936 6290
rect 12 5487 300 5505
rect 12 5447 30 5487
rect 70 5447 300 5487
rect 12 5429 300 5447
rect 20 4442 300 5429
rect 20 4402 194 4442
rect 234 4402 300 4442
rect 20 4385 300 4402
rect 12 4367 300 4385
rect 12 4327 30 4367
rect 70 4327 300 4367
rect 12 4309 300 4327
rect 20 3185 300 4309
rect 12 3167 300 3185
rect 12 3127 30 3167
rect 70 3127 300 3167
rect 12 3109 300 3127
rect 20 2384 300 3109
rect 20 2344 194 2384
rect 234 2344 300 2384
rect 20 2194 300 2344
rect 2190 3566 2350 6460
rect 2190 3526 2250 3566
rect 2290 3526 2350 3566
rect 966 2324 1042 2342
rect 966 2284 984 2324
rect 1024 2284 1042 2324
rect 966 2266 1042 2284
rect 362 2194 438 2202
rect 2190 2194 2350 3526
rect 0 2184 2400 2194
rect 0 2144 380 2184
rect 420 2144 2400 2184
rect 0 2134 2400 2144
rect 362 2126 438 2134
rect 132 1210 208 1218
rect 0 1200 2400 1210
rect 0 1160 150 1200
rect 190 1160 2400 1200
rect 0 1150 2400 1160
rect 132 1142 208 1150
rect 948 1050 1024 1058
rect 0 1040 2400 1050
rect 0 1000 966 1040
rect 1006 1000 2400 1040
rect 0 990 2400 1000
rect 948 982 1024 990
rect 2164 554 2240 562
rect 0 544 2400 554
rect 0 504 2182 544
rect 2222 504 2400 544
rect 0 494 2400 504
rect 2164 486 2240 494
rect 2042 394 2118 402
rect 0 384 2400 394
rect 0 344 2060 384
rect 2100 344 2400 384
rect 0 334 2400 344
rect 2042 326 2118 334
rect 1862 244 1938 252
rect 0 234 2400 244
rect 0 194 1880 234
rect 1920 194 2400 234
rect 0 184 2400 194
rect 1862 176 1938 184
rect 540 120 616 128
rect 0 110 2400 120
rect 0 70 558 110
rect 598 70 2400 110
rect 0 60 2400 70
rect 540 52 616 60
<< via4 >>
rect 878 6290 918 6330
rect 30 5447 70 5487
rect 30 4327 70 4367
rect 30 3127 70 3167
rect 984 2284 1024 2324
<< metal5 >>
rect 12 5487 440 5527
rect 12 5447 30 5487
rect 70 5447 440 5487
rect 12 5407 440 5447
rect 12 4367 440 4407
rect 12 4327 30 4367
rect 70 4327 440 4367
rect 12 4287 440 4327
rect 12 3167 440 3207
rect 12 3127 30 3167
rect 70 3127 440 3167
rect 12 3087 440 3127
<< via5 >>
rect 836 6330 960 6372
rect 836 6290 878 6330
rect 878 6290 918 6330
rect 918 6290 960 6330
rect 836 6248 960 6290
rect 942 2324 1066 2366
rect 942 2284 984 2324
rect 984 2284 1024 2324
rect 1024 2284 1066 2324
rect 942 2242 1066 2284
<< metal6 >>
rect 734 6372 1062 6474
rect 734 6248 836 6372
rect 960 6248 1062 6372
rect 734 5730 1062 6248
rect 540 4610 2192 5204
rect 840 2366 1168 2884
rect 840 2242 942 2366
rect 1066 2242 1168 2366
rect 840 2140 1168 2242
<< end >>

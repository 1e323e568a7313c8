magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798003119
<< checkpaint >>
rect -1860 10730 2200 10846
rect -1860 10722 4398 10730
rect -2000 5630 4400 10722
rect -1938 2944 4390 5630
rect -1938 2936 4398 2944
rect -2000 -1532 4400 2936
rect -1938 -1938 4260 -1532
rect -1930 -1940 4260 -1938
rect 70 -2000 4130 -1940
<< metal1 >>
rect 1006 8712 1170 8722
rect 1006 8672 1100 8712
rect 1140 8672 1170 8712
rect 1006 8662 1170 8672
rect 140 8304 200 8314
rect 140 8264 150 8304
rect 190 8264 200 8304
rect 140 8254 200 8264
rect 1006 8304 1096 8314
rect 1006 8264 1046 8304
rect 1086 8264 1096 8304
rect 1006 8254 1096 8264
rect 1006 7896 1190 7906
rect 1006 7856 1120 7896
rect 1160 7856 1190 7896
rect 1006 7846 1190 7856
rect 2158 6994 2218 7004
rect 2158 6954 2168 6994
rect 2208 6954 2218 6994
rect 2158 6944 2218 6954
rect 72 1798 132 1808
rect 72 1758 82 1798
rect 122 1758 132 1798
rect 72 1748 132 1758
rect 1244 926 1394 936
rect 1244 886 1254 926
rect 1294 886 1394 926
rect 1244 876 1394 886
rect 1430 518 1490 528
rect 1430 478 1440 518
rect 1480 478 1490 518
rect 1430 468 1490 478
rect 2180 518 2240 528
rect 2180 478 2190 518
rect 2230 478 2240 518
rect 2180 468 2240 478
rect 70 120 130 130
rect 70 80 80 120
rect 120 80 2260 120
rect 70 60 2260 80
<< via1 >>
rect 1100 8672 1140 8712
rect 150 8264 190 8304
rect 1046 8264 1086 8304
rect 1120 7856 1160 7896
rect 2168 6954 2208 6994
rect 82 1758 122 1798
rect 1254 886 1294 926
rect 1440 478 1480 518
rect 2190 478 2230 518
rect 80 80 120 120
<< metal2 >>
rect 462 8712 538 8730
rect 462 8672 480 8712
rect 520 8672 538 8712
rect 462 8654 538 8672
rect 1082 8712 1158 8730
rect 1082 8672 1100 8712
rect 1140 8672 1158 8712
rect 1082 8654 1158 8672
rect 132 8304 208 8322
rect 132 8264 150 8304
rect 190 8264 208 8304
rect 132 8246 208 8264
rect 1028 8304 1104 8322
rect 1028 8264 1046 8304
rect 1086 8264 1104 8304
rect 1028 8246 1104 8264
rect 462 7896 538 7914
rect 462 7856 480 7896
rect 520 7856 538 7896
rect 462 7838 538 7856
rect 1102 7896 1178 7914
rect 1102 7856 1120 7896
rect 1160 7856 1178 7896
rect 1102 7838 1178 7856
rect 1562 7680 1638 7698
rect 1562 7640 1580 7680
rect 1620 7640 1638 7680
rect 1562 7622 1638 7640
rect 2150 6994 2226 7012
rect 2150 6954 2168 6994
rect 2208 6954 2226 6994
rect 2150 6936 2226 6954
rect 2008 6150 2068 6360
rect 1410 6090 2068 6150
rect 906 5930 966 5940
rect 906 5890 916 5930
rect 956 5890 966 5930
rect 906 5880 966 5890
rect 1410 5880 1470 6090
rect 800 2472 860 2496
rect 792 2454 868 2472
rect 792 2414 810 2454
rect 850 2414 868 2454
rect 792 2396 868 2414
rect 1060 2342 1120 2526
rect 1240 2464 1300 2556
rect 1890 2464 1966 2472
rect 1240 2454 1966 2464
rect 1240 2414 1908 2454
rect 1948 2414 1966 2454
rect 1240 2404 1966 2414
rect 1890 2396 1966 2404
rect 64 1798 140 1816
rect 64 1758 82 1798
rect 122 1758 140 1798
rect 64 1740 140 1758
rect 1236 926 1312 944
rect 1236 886 1254 926
rect 1294 886 1312 926
rect 1236 868 1312 886
rect 2062 926 2138 944
rect 2062 886 2080 926
rect 2120 886 2138 926
rect 2062 868 2138 886
rect 1422 518 1498 536
rect 1422 478 1440 518
rect 1480 478 1498 518
rect 1422 460 1498 478
rect 2172 518 2248 536
rect 2172 478 2190 518
rect 2230 478 2248 518
rect 2172 460 2248 478
rect 62 120 138 138
rect 62 80 80 120
rect 120 80 138 120
rect 62 62 138 80
<< via2 >>
rect 480 8672 520 8712
rect 1100 8672 1140 8712
rect 150 8264 190 8304
rect 1046 8264 1086 8304
rect 480 7856 520 7896
rect 1120 7856 1160 7896
rect 1580 7640 1620 7680
rect 2168 6954 2208 6994
rect 916 5890 956 5930
rect 810 2414 850 2454
rect 1908 2414 1948 2454
rect 82 1758 122 1798
rect 1254 886 1294 926
rect 2080 886 2120 926
rect 1440 478 1480 518
rect 2190 478 2230 518
rect 80 80 120 120
<< metal3 >>
rect 140 8322 200 8846
rect 462 8712 538 8730
rect 462 8672 480 8712
rect 520 8672 538 8712
rect 462 8654 538 8672
rect 1082 8712 1158 8730
rect 1082 8672 1100 8712
rect 1140 8672 1158 8712
rect 1082 8654 1158 8672
rect 2322 8712 2398 8730
rect 2322 8672 2340 8712
rect 2380 8672 2398 8712
rect 2322 8654 2398 8672
rect 470 8608 530 8654
rect 462 8590 538 8608
rect 462 8550 480 8590
rect 520 8550 538 8590
rect 462 8532 538 8550
rect 132 8304 208 8322
rect 1028 8314 1104 8322
rect 132 8264 150 8304
rect 190 8264 208 8304
rect 132 8246 208 8264
rect 906 8304 1104 8314
rect 906 8264 1046 8304
rect 1086 8264 1104 8304
rect 906 8254 1104 8264
rect 462 8020 538 8038
rect 462 7980 480 8020
rect 520 7980 538 8020
rect 462 7962 538 7980
rect 470 7914 530 7962
rect 62 7896 138 7914
rect 62 7856 80 7896
rect 120 7856 138 7896
rect 62 7838 138 7856
rect 462 7896 538 7914
rect 462 7856 480 7896
rect 520 7856 538 7896
rect 462 7838 538 7856
rect 70 5421 130 7838
rect 906 6158 966 8254
rect 1028 8246 1104 8254
rect 1102 7896 1178 7914
rect 1102 7856 1120 7896
rect 1160 7856 1178 7896
rect 1102 7838 1178 7856
rect 1562 7680 1638 7698
rect 1562 7640 1580 7680
rect 1620 7640 1638 7680
rect 1562 7622 1638 7640
rect 2150 7004 2226 7012
rect 2330 7004 2390 8654
rect 2150 6994 2390 7004
rect 2150 6954 2168 6994
rect 2208 6954 2390 6994
rect 2150 6944 2390 6954
rect 2150 6936 2226 6944
rect 898 6140 974 6158
rect 898 6100 916 6140
rect 956 6100 974 6140
rect 898 6082 974 6100
rect 906 5948 966 6082
rect 898 5930 974 5948
rect 898 5890 916 5930
rect 956 5890 974 5930
rect 898 5872 974 5890
rect 62 5403 138 5421
rect 62 5363 80 5403
rect 120 5363 138 5403
rect 62 5345 138 5363
rect 70 4221 130 5345
rect 62 4203 138 4221
rect 62 4163 80 4203
rect 120 4163 138 4203
rect 62 4145 138 4163
rect 70 3101 130 4145
rect 62 3083 138 3101
rect 62 3043 80 3083
rect 120 3043 138 3083
rect 62 3025 138 3043
rect 70 1816 130 3025
rect 792 2464 868 2472
rect 1890 2464 1966 2472
rect 792 2454 1966 2464
rect 792 2414 810 2454
rect 850 2414 1908 2454
rect 1948 2414 1966 2454
rect 792 2404 1966 2414
rect 792 2396 868 2404
rect 1890 2396 1966 2404
rect 1898 2372 1958 2396
rect 1890 2280 1966 2298
rect 1890 2240 1908 2280
rect 1948 2240 1966 2280
rect 1890 2222 1966 2240
rect 64 1798 140 1816
rect 64 1758 82 1798
rect 122 1758 140 1798
rect 64 1740 140 1758
rect 70 138 130 1740
rect 1236 926 1312 944
rect 1236 886 1254 926
rect 1294 886 1312 926
rect 1236 868 1312 886
rect 1422 528 1498 536
rect 1898 528 1958 1184
rect 2330 944 2390 6944
rect 2062 926 2138 944
rect 2062 886 2080 926
rect 2120 886 2138 926
rect 2062 868 2138 886
rect 2322 926 2398 944
rect 2322 886 2340 926
rect 2380 886 2398 926
rect 2322 868 2398 886
rect 1422 518 1958 528
rect 1422 478 1440 518
rect 1480 478 1958 518
rect 1422 468 1958 478
rect 1422 460 1498 468
rect 62 120 138 138
rect 62 80 80 120
rect 120 80 138 120
rect 62 62 138 80
rect 2070 0 2130 868
rect 2172 518 2248 536
rect 2172 478 2190 518
rect 2230 478 2248 518
rect 2172 460 2248 478
<< via3 >>
rect 1100 8672 1140 8712
rect 2340 8672 2380 8712
rect 480 8550 520 8590
rect 480 7980 520 8020
rect 80 7856 120 7896
rect 1120 7856 1160 7896
rect 1580 7640 1620 7680
rect 916 6100 956 6140
rect 80 5363 120 5403
rect 80 4163 120 4203
rect 80 3043 120 3083
rect 1908 2240 1948 2280
rect 1254 886 1294 926
rect 2340 886 2380 926
rect 2190 478 2230 518
<< metal4 >>
rect 1082 8722 1158 8730
rect 2322 8722 2398 8730
rect 0 8712 2400 8722
rect 0 8672 1100 8712
rect 1140 8672 2340 8712
rect 2380 8672 2400 8712
rect 0 8662 2400 8672
rect 1082 8654 1158 8662
rect 2322 8654 2398 8662
rect 462 8600 538 8608
rect 0 8590 2400 8600
rect 0 8550 480 8590
rect 520 8550 2400 8590
rect 0 8540 2400 8550
rect 462 8532 538 8540
rect 462 8030 538 8038
rect 0 8020 2400 8030
rect 0 7980 480 8020
rect 520 7980 2400 8020
rect 0 7970 2400 7980
rect 462 7962 538 7970
rect 62 7906 138 7914
rect 1102 7906 1178 7914
rect 0 7896 2400 7906
rect 0 7856 80 7896
rect 120 7856 1120 7896
rect 1160 7856 2400 7896
rect 0 7846 2400 7856
rect 62 7838 138 7846
rect 1102 7838 1178 7846
rect 1562 7690 1638 7698
rect 0 7680 2400 7690
rect 0 7640 1580 7680
rect 1620 7640 2400 7680
rect 0 7630 2400 7640
rect 1562 7622 1638 7630
rect 898 6140 974 6158
rect 898 6100 916 6140
rect 956 6100 974 6140
rect 898 6082 974 6100
rect 62 5403 138 5421
rect 62 5363 80 5403
rect 120 5363 138 5403
rect 62 5345 138 5363
rect 62 4203 138 4221
rect 62 4163 80 4203
rect 120 4163 138 4203
rect 62 4145 138 4163
rect 62 3083 138 3101
rect 62 3043 80 3083
rect 120 3043 138 3083
rect 62 3025 138 3043
rect 1890 2280 1966 2298
rect 1890 2240 1908 2280
rect 1948 2240 1966 2280
rect 1890 2222 1966 2240
rect 1236 936 1312 944
rect 2322 936 2398 944
rect 0 926 2400 936
rect 0 886 1254 926
rect 1294 886 2340 926
rect 2380 886 2400 926
rect 0 876 2400 886
rect 1236 868 1312 876
rect 2322 868 2398 876
rect 2172 528 2248 536
rect 0 518 2400 528
rect 0 478 2190 518
rect 2230 478 2400 518
rect 0 468 2400 478
rect 2172 460 2248 468
<< via4 >>
rect 916 6100 956 6140
rect 80 5363 120 5403
rect 80 4163 120 4203
rect 80 3043 120 3083
rect 1908 2240 1948 2280
<< metal5 >>
rect 62 5403 440 5443
rect 62 5363 80 5403
rect 120 5363 440 5403
rect 62 5323 440 5363
rect 62 4203 440 4243
rect 62 4163 80 4203
rect 120 4163 440 4203
rect 62 4123 440 4163
rect 62 3083 440 3123
rect 62 3043 80 3083
rect 120 3043 440 3083
rect 62 3003 440 3043
<< via5 >>
rect 874 6140 998 6182
rect 874 6100 916 6140
rect 916 6100 956 6140
rect 956 6100 998 6140
rect 874 6058 998 6100
rect 1866 2280 1990 2322
rect 1866 2240 1908 2280
rect 1908 2240 1948 2280
rect 1948 2240 1990 2280
rect 1866 2198 1990 2240
<< metal6 >>
rect 772 6182 1100 6284
rect 772 6058 874 6182
rect 998 6058 1100 6182
rect 772 5646 1100 6058
rect 540 3326 2192 3920
rect 1764 2322 2092 2800
rect 1764 2198 1866 2322
rect 1990 2198 2092 2322
rect 1764 2096 2092 2198
<< end >>

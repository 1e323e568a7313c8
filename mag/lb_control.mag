magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798073318
<< checkpaint >>
rect -1970 3034 4460 3064
rect -1970 2666 4520 3034
rect -2000 -1984 4520 2666
rect -2000 -2000 4460 -1984
<< nwell >>
rect 0 0 2372 666
<< nmos >>
rect 511 734 537 974
rect 663 774 689 974
rect 815 774 841 974
rect 1071 734 1097 974
rect 1223 774 1249 974
rect 1375 774 1401 974
rect 1631 854 1657 974
rect 1783 854 1809 974
rect 1935 734 1961 974
rect 2191 914 2217 974
<< pmos >>
rect 511 124 537 604
rect 663 124 689 324
rect 815 124 841 324
rect 1071 124 1097 604
rect 1223 124 1249 324
rect 1375 124 1401 324
rect 1631 124 1657 364
rect 1783 124 1809 364
rect 1935 124 1961 604
rect 2191 124 2217 244
<< ndiff >>
rect 418 959 511 974
rect 418 927 432 959
rect 464 927 511 959
rect 418 870 511 927
rect 418 838 432 870
rect 464 838 511 870
rect 418 781 511 838
rect 418 749 432 781
rect 464 749 511 781
rect 418 734 511 749
rect 537 959 663 974
rect 537 927 584 959
rect 616 927 663 959
rect 537 870 663 927
rect 537 838 584 870
rect 616 838 663 870
rect 537 781 663 838
rect 537 749 584 781
rect 616 774 663 781
rect 689 774 815 974
rect 841 960 934 974
rect 841 928 888 960
rect 920 928 934 960
rect 841 890 934 928
rect 841 858 888 890
rect 920 858 934 890
rect 841 820 934 858
rect 841 788 888 820
rect 920 788 934 820
rect 841 774 934 788
rect 978 959 1071 974
rect 978 927 992 959
rect 1024 927 1071 959
rect 978 870 1071 927
rect 978 838 992 870
rect 1024 838 1071 870
rect 978 781 1071 838
rect 616 749 630 774
rect 537 734 630 749
rect 978 749 992 781
rect 1024 749 1071 781
rect 978 734 1071 749
rect 1097 959 1223 974
rect 1097 927 1144 959
rect 1176 927 1223 959
rect 1097 870 1223 927
rect 1097 838 1144 870
rect 1176 838 1223 870
rect 1097 781 1223 838
rect 1097 749 1144 781
rect 1176 774 1223 781
rect 1249 774 1375 974
rect 1401 960 1494 974
rect 1401 928 1448 960
rect 1480 928 1494 960
rect 1401 890 1494 928
rect 1401 858 1448 890
rect 1480 858 1494 890
rect 1401 820 1494 858
rect 1538 930 1631 974
rect 1538 898 1552 930
rect 1584 898 1631 930
rect 1538 854 1631 898
rect 1657 930 1783 974
rect 1657 898 1704 930
rect 1736 898 1783 930
rect 1657 854 1783 898
rect 1809 959 1935 974
rect 1809 927 1856 959
rect 1888 927 1935 959
rect 1809 870 1935 927
rect 1809 854 1856 870
rect 1401 788 1448 820
rect 1480 788 1494 820
rect 1401 774 1494 788
rect 1176 749 1190 774
rect 1097 734 1190 749
rect 1842 838 1856 854
rect 1888 838 1935 870
rect 1842 781 1935 838
rect 1842 749 1856 781
rect 1888 749 1935 781
rect 1842 734 1935 749
rect 1961 959 2054 974
rect 1961 927 2008 959
rect 2040 927 2054 959
rect 1961 870 2054 927
rect 2098 960 2191 974
rect 2098 928 2112 960
rect 2144 928 2191 960
rect 2098 914 2191 928
rect 2217 960 2310 974
rect 2217 928 2264 960
rect 2296 928 2310 960
rect 2217 914 2310 928
rect 1961 838 2008 870
rect 2040 838 2054 870
rect 1961 781 2054 838
rect 1961 749 2008 781
rect 2040 749 2054 781
rect 1961 734 2054 749
<< pdiff >>
rect 418 587 511 604
rect 418 555 432 587
rect 464 555 511 587
rect 418 518 511 555
rect 418 486 432 518
rect 464 486 511 518
rect 418 449 511 486
rect 418 417 432 449
rect 464 417 511 449
rect 418 380 511 417
rect 418 348 432 380
rect 464 348 511 380
rect 418 311 511 348
rect 418 279 432 311
rect 464 279 511 311
rect 418 242 511 279
rect 418 210 432 242
rect 464 210 511 242
rect 418 173 511 210
rect 418 141 432 173
rect 464 141 511 173
rect 418 124 511 141
rect 537 324 630 604
rect 978 587 1071 604
rect 978 555 992 587
rect 1024 555 1071 587
rect 978 518 1071 555
rect 978 486 992 518
rect 1024 486 1071 518
rect 978 449 1071 486
rect 978 417 992 449
rect 1024 417 1071 449
rect 978 380 1071 417
rect 978 348 992 380
rect 1024 348 1071 380
rect 537 310 663 324
rect 537 278 584 310
rect 616 278 663 310
rect 537 240 663 278
rect 537 208 584 240
rect 616 208 663 240
rect 537 170 663 208
rect 537 138 584 170
rect 616 138 663 170
rect 537 124 663 138
rect 689 310 815 324
rect 689 278 736 310
rect 768 278 815 310
rect 689 240 815 278
rect 689 208 736 240
rect 768 208 815 240
rect 689 170 815 208
rect 689 138 736 170
rect 768 138 815 170
rect 689 124 815 138
rect 841 310 934 324
rect 841 278 888 310
rect 920 278 934 310
rect 841 240 934 278
rect 841 208 888 240
rect 920 208 934 240
rect 841 170 934 208
rect 841 138 888 170
rect 920 138 934 170
rect 841 124 934 138
rect 978 311 1071 348
rect 978 279 992 311
rect 1024 279 1071 311
rect 978 242 1071 279
rect 978 210 992 242
rect 1024 210 1071 242
rect 978 173 1071 210
rect 978 141 992 173
rect 1024 141 1071 173
rect 978 124 1071 141
rect 1097 324 1190 604
rect 1842 364 1935 604
rect 1538 350 1631 364
rect 1097 310 1223 324
rect 1097 278 1144 310
rect 1176 278 1223 310
rect 1097 240 1223 278
rect 1097 208 1144 240
rect 1176 208 1223 240
rect 1097 170 1223 208
rect 1097 138 1144 170
rect 1176 138 1223 170
rect 1097 124 1223 138
rect 1249 310 1375 324
rect 1249 278 1296 310
rect 1328 278 1375 310
rect 1249 240 1375 278
rect 1249 208 1296 240
rect 1328 208 1375 240
rect 1249 170 1375 208
rect 1249 138 1296 170
rect 1328 138 1375 170
rect 1249 124 1375 138
rect 1401 310 1494 324
rect 1401 278 1448 310
rect 1480 278 1494 310
rect 1401 240 1494 278
rect 1401 208 1448 240
rect 1480 208 1494 240
rect 1401 170 1494 208
rect 1401 138 1448 170
rect 1480 138 1494 170
rect 1401 124 1494 138
rect 1538 318 1552 350
rect 1584 318 1631 350
rect 1538 260 1631 318
rect 1538 228 1552 260
rect 1584 228 1631 260
rect 1538 170 1631 228
rect 1538 138 1552 170
rect 1584 138 1631 170
rect 1538 124 1631 138
rect 1657 124 1783 364
rect 1809 350 1935 364
rect 1809 318 1856 350
rect 1888 318 1935 350
rect 1809 260 1935 318
rect 1809 228 1856 260
rect 1888 228 1935 260
rect 1809 170 1935 228
rect 1809 138 1856 170
rect 1888 138 1935 170
rect 1809 124 1935 138
rect 1961 587 2054 604
rect 1961 555 2008 587
rect 2040 555 2054 587
rect 1961 518 2054 555
rect 1961 486 2008 518
rect 2040 486 2054 518
rect 1961 449 2054 486
rect 1961 417 2008 449
rect 2040 417 2054 449
rect 1961 380 2054 417
rect 1961 348 2008 380
rect 2040 348 2054 380
rect 1961 311 2054 348
rect 1961 279 2008 311
rect 2040 279 2054 311
rect 1961 242 2054 279
rect 1961 210 2008 242
rect 2040 210 2054 242
rect 1961 173 2054 210
rect 1961 141 2008 173
rect 2040 141 2054 173
rect 1961 124 2054 141
rect 2098 200 2191 244
rect 2098 168 2112 200
rect 2144 168 2191 200
rect 2098 124 2191 168
rect 2217 200 2310 244
rect 2217 168 2264 200
rect 2296 168 2310 200
rect 2217 124 2310 168
<< ndiffc >>
rect 432 927 464 959
rect 432 838 464 870
rect 432 749 464 781
rect 584 927 616 959
rect 584 838 616 870
rect 584 749 616 781
rect 888 928 920 960
rect 888 858 920 890
rect 888 788 920 820
rect 992 927 1024 959
rect 992 838 1024 870
rect 992 749 1024 781
rect 1144 927 1176 959
rect 1144 838 1176 870
rect 1144 749 1176 781
rect 1448 928 1480 960
rect 1448 858 1480 890
rect 1552 898 1584 930
rect 1704 898 1736 930
rect 1856 927 1888 959
rect 1448 788 1480 820
rect 1856 838 1888 870
rect 1856 749 1888 781
rect 2008 927 2040 959
rect 2112 928 2144 960
rect 2264 928 2296 960
rect 2008 838 2040 870
rect 2008 749 2040 781
<< pdiffc >>
rect 432 555 464 587
rect 432 486 464 518
rect 432 417 464 449
rect 432 348 464 380
rect 432 279 464 311
rect 432 210 464 242
rect 432 141 464 173
rect 992 555 1024 587
rect 992 486 1024 518
rect 992 417 1024 449
rect 992 348 1024 380
rect 584 278 616 310
rect 584 208 616 240
rect 584 138 616 170
rect 736 278 768 310
rect 736 208 768 240
rect 736 138 768 170
rect 888 278 920 310
rect 888 208 920 240
rect 888 138 920 170
rect 992 279 1024 311
rect 992 210 1024 242
rect 992 141 1024 173
rect 1144 278 1176 310
rect 1144 208 1176 240
rect 1144 138 1176 170
rect 1296 278 1328 310
rect 1296 208 1328 240
rect 1296 138 1328 170
rect 1448 278 1480 310
rect 1448 208 1480 240
rect 1448 138 1480 170
rect 1552 318 1584 350
rect 1552 228 1584 260
rect 1552 138 1584 170
rect 1856 318 1888 350
rect 1856 228 1888 260
rect 1856 138 1888 170
rect 2008 555 2040 587
rect 2008 486 2040 518
rect 2008 417 2040 449
rect 2008 348 2040 380
rect 2008 279 2040 311
rect 2008 210 2040 242
rect 2008 141 2040 173
rect 2112 168 2144 200
rect 2264 168 2296 200
<< psubdiff >>
rect 40 930 120 966
rect 40 898 64 930
rect 96 898 120 930
rect 40 862 120 898
<< nsubdiff >>
rect 52 200 132 236
rect 52 168 76 200
rect 108 168 132 200
rect 52 132 132 168
<< psubdiffcont >>
rect 64 898 96 930
<< nsubdiffcont >>
rect 76 168 108 200
<< poly >>
rect 511 974 537 1010
rect 663 974 689 1010
rect 815 974 841 1010
rect 1071 974 1097 1010
rect 1223 974 1249 1010
rect 1375 974 1401 1010
rect 1631 974 1657 1010
rect 1783 974 1809 1010
rect 1935 974 1961 1010
rect 2191 974 2217 1010
rect 511 704 537 734
rect 663 704 689 774
rect 815 704 841 774
rect 1071 704 1097 734
rect 1223 704 1249 774
rect 1375 704 1401 774
rect 1631 704 1657 854
rect 1783 704 1809 854
rect 1935 704 1961 734
rect 2191 704 2217 914
rect 494 690 554 704
rect 494 658 508 690
rect 540 658 554 690
rect 494 644 554 658
rect 646 690 706 704
rect 646 658 660 690
rect 692 658 706 690
rect 646 644 706 658
rect 798 690 858 704
rect 798 658 812 690
rect 844 658 858 690
rect 798 644 858 658
rect 1054 690 1114 704
rect 1054 658 1068 690
rect 1100 658 1114 690
rect 1054 644 1114 658
rect 1206 690 1266 704
rect 1206 658 1220 690
rect 1252 658 1266 690
rect 1206 644 1266 658
rect 1358 690 1418 704
rect 1358 658 1372 690
rect 1404 658 1418 690
rect 1358 644 1418 658
rect 1614 690 1674 704
rect 1614 658 1628 690
rect 1660 658 1674 690
rect 1614 644 1674 658
rect 1766 690 1826 704
rect 1766 658 1780 690
rect 1812 658 1826 690
rect 1766 644 1826 658
rect 1918 690 1978 704
rect 1918 658 1932 690
rect 1964 658 1978 690
rect 1918 644 1978 658
rect 2174 690 2234 704
rect 2174 658 2188 690
rect 2220 658 2234 690
rect 2174 644 2234 658
rect 511 604 537 644
rect 663 324 689 644
rect 815 324 841 644
rect 1071 604 1097 644
rect 1223 324 1249 644
rect 1375 324 1401 644
rect 1631 364 1657 644
rect 1783 364 1809 644
rect 1935 604 1961 644
rect 2191 244 2217 644
rect 511 88 537 124
rect 663 88 689 124
rect 815 88 841 124
rect 1071 88 1097 124
rect 1223 88 1249 124
rect 1375 88 1401 124
rect 1631 88 1657 124
rect 1783 88 1809 124
rect 1935 88 1961 124
rect 2191 88 2217 124
<< polycont >>
rect 508 658 540 690
rect 660 658 692 690
rect 812 658 844 690
rect 1068 658 1100 690
rect 1220 658 1252 690
rect 1372 658 1404 690
rect 1628 658 1660 690
rect 1780 658 1812 690
rect 1932 658 1964 690
rect 2188 658 2220 690
<< metal1 >>
rect 30 1024 2460 1064
rect 30 1018 60 1024
rect 50 984 60 1018
rect 100 1018 2460 1024
rect 100 984 110 1018
rect 50 972 110 984
rect 64 930 96 972
rect 64 888 96 898
rect 426 959 470 969
rect 426 932 432 959
rect 464 932 470 959
rect 426 892 428 932
rect 468 892 470 932
rect 426 870 470 892
rect 426 838 432 870
rect 464 838 470 870
rect 426 781 470 838
rect 426 749 432 781
rect 464 749 470 781
rect 426 587 470 749
rect 584 959 616 1018
rect 584 870 616 927
rect 584 781 616 838
rect 584 739 616 749
rect 888 960 920 970
rect 888 890 920 928
rect 888 820 920 858
rect 426 555 432 587
rect 464 555 470 587
rect 426 518 470 555
rect 508 690 540 700
rect 508 564 540 658
rect 654 694 698 716
rect 654 654 656 694
rect 696 654 698 694
rect 654 632 698 654
rect 806 694 850 716
rect 806 654 808 694
rect 848 654 850 694
rect 806 632 850 654
rect 888 564 920 788
rect 508 532 920 564
rect 986 959 1030 969
rect 986 927 992 959
rect 1024 927 1030 959
rect 986 870 1030 927
rect 986 844 992 870
rect 1024 844 1030 870
rect 986 804 988 844
rect 1028 804 1030 844
rect 986 781 1030 804
rect 986 749 992 781
rect 1024 749 1030 781
rect 986 587 1030 749
rect 1144 959 1176 1018
rect 1448 960 1480 970
rect 1144 870 1176 927
rect 1442 928 1448 940
rect 1480 928 1486 940
rect 1442 888 1444 928
rect 1484 888 1486 928
rect 1552 930 1584 1018
rect 1856 959 1888 1018
rect 1552 888 1584 898
rect 1704 930 1736 940
rect 1442 876 1448 888
rect 1144 781 1176 838
rect 1144 739 1176 749
rect 1480 876 1486 888
rect 1448 820 1480 858
rect 986 555 992 587
rect 1024 555 1030 587
rect 426 486 432 518
rect 464 486 470 518
rect 426 449 470 486
rect 426 417 432 449
rect 464 417 470 449
rect 426 380 470 417
rect 426 348 432 380
rect 464 348 470 380
rect 426 311 470 348
rect 426 279 432 311
rect 464 279 470 311
rect 426 242 470 279
rect 426 210 432 242
rect 464 210 470 242
rect 76 200 108 210
rect 76 92 108 168
rect 426 173 470 210
rect 426 141 432 173
rect 464 141 470 173
rect 426 131 470 141
rect 584 310 616 320
rect 584 240 616 278
rect 584 170 616 208
rect 584 92 616 138
rect 736 310 768 532
rect 986 518 1030 555
rect 1068 690 1100 700
rect 1068 564 1100 658
rect 1214 694 1258 716
rect 1214 654 1216 694
rect 1256 654 1258 694
rect 1214 632 1258 654
rect 1366 694 1410 716
rect 1366 654 1368 694
rect 1408 654 1410 694
rect 1366 632 1410 654
rect 1448 564 1480 788
rect 1622 694 1666 716
rect 1622 654 1624 694
rect 1664 654 1666 694
rect 1622 632 1666 654
rect 1704 564 1736 898
rect 1856 870 1888 927
rect 1856 781 1888 838
rect 1856 739 1888 749
rect 2002 959 2046 969
rect 2002 927 2008 959
rect 2040 927 2046 959
rect 2002 870 2046 927
rect 2112 960 2144 1018
rect 2112 918 2144 928
rect 2264 960 2296 970
rect 2002 838 2008 870
rect 2040 838 2046 870
rect 2002 781 2046 838
rect 2002 749 2008 781
rect 2040 749 2046 781
rect 1774 694 1818 716
rect 1774 654 1776 694
rect 1816 654 1818 694
rect 1774 632 1818 654
rect 1932 690 1964 700
rect 1932 564 1964 658
rect 1068 532 1480 564
rect 1552 532 1964 564
rect 2002 594 2046 749
rect 2182 694 2226 716
rect 2182 654 2184 694
rect 2224 654 2226 694
rect 2182 632 2226 654
rect 2002 554 2004 594
rect 2044 554 2046 594
rect 986 486 992 518
rect 1024 486 1030 518
rect 986 449 1030 486
rect 986 417 992 449
rect 1024 417 1030 449
rect 986 380 1030 417
rect 986 348 992 380
rect 1024 348 1030 380
rect 736 240 768 278
rect 736 170 768 208
rect 736 128 768 138
rect 888 310 920 320
rect 888 240 920 278
rect 888 170 920 208
rect 888 92 920 138
rect 986 311 1030 348
rect 986 279 992 311
rect 1024 279 1030 311
rect 986 242 1030 279
rect 986 210 992 242
rect 1024 210 1030 242
rect 986 173 1030 210
rect 986 141 992 173
rect 1024 141 1030 173
rect 986 131 1030 141
rect 1144 310 1176 320
rect 1144 240 1176 278
rect 1144 170 1176 208
rect 1144 92 1176 138
rect 1296 310 1328 532
rect 1552 350 1584 532
rect 2002 518 2046 554
rect 2002 486 2008 518
rect 2040 486 2046 518
rect 2002 449 2046 486
rect 2002 417 2008 449
rect 2040 417 2046 449
rect 2002 380 2046 417
rect 1296 240 1328 278
rect 1296 170 1328 208
rect 1296 128 1328 138
rect 1448 310 1480 320
rect 1448 240 1480 278
rect 1448 170 1480 208
rect 1448 92 1480 138
rect 1552 260 1584 318
rect 1552 170 1584 228
rect 1552 128 1584 138
rect 1856 350 1888 360
rect 1856 260 1888 318
rect 1856 170 1888 228
rect 1856 92 1888 138
rect 2002 348 2008 380
rect 2040 348 2046 380
rect 2264 360 2296 928
rect 2002 311 2046 348
rect 2002 279 2008 311
rect 2040 279 2046 311
rect 2258 348 2302 360
rect 2258 308 2260 348
rect 2300 308 2302 348
rect 2258 296 2302 308
rect 2002 242 2046 279
rect 2002 210 2008 242
rect 2040 210 2046 242
rect 2002 173 2046 210
rect 2002 141 2008 173
rect 2040 141 2046 173
rect 2002 131 2046 141
rect 2112 200 2144 210
rect 2112 92 2144 168
rect 2264 200 2296 296
rect 2264 158 2296 168
rect 30 66 2460 92
rect 30 26 170 66
rect 210 26 2460 66
rect 30 0 2460 26
<< via1 >>
rect 60 984 100 1024
rect 428 927 432 932
rect 432 927 464 932
rect 464 927 468 932
rect 428 892 468 927
rect 656 690 696 694
rect 656 658 660 690
rect 660 658 692 690
rect 692 658 696 690
rect 656 654 696 658
rect 808 690 848 694
rect 808 658 812 690
rect 812 658 844 690
rect 844 658 848 690
rect 808 654 848 658
rect 988 838 992 844
rect 992 838 1024 844
rect 1024 838 1028 844
rect 988 804 1028 838
rect 1444 890 1484 928
rect 1444 888 1448 890
rect 1448 888 1480 890
rect 1480 888 1484 890
rect 1216 690 1256 694
rect 1216 658 1220 690
rect 1220 658 1252 690
rect 1252 658 1256 690
rect 1216 654 1256 658
rect 1368 690 1408 694
rect 1368 658 1372 690
rect 1372 658 1404 690
rect 1404 658 1408 690
rect 1368 654 1408 658
rect 1624 690 1664 694
rect 1624 658 1628 690
rect 1628 658 1660 690
rect 1660 658 1664 690
rect 1624 654 1664 658
rect 1776 690 1816 694
rect 1776 658 1780 690
rect 1780 658 1812 690
rect 1812 658 1816 690
rect 1776 654 1816 658
rect 2184 690 2224 694
rect 2184 658 2188 690
rect 2188 658 2220 690
rect 2220 658 2224 690
rect 2184 654 2224 658
rect 2004 587 2044 594
rect 2004 555 2008 587
rect 2008 555 2040 587
rect 2040 555 2044 587
rect 2004 554 2044 555
rect 2260 308 2300 348
rect 170 26 210 66
<< metal2 >>
rect 50 1024 110 1064
rect 50 984 60 1024
rect 100 984 110 1024
rect 50 0 110 984
rect 160 66 220 1064
rect 428 932 468 1064
rect 428 882 468 892
rect 988 874 1028 1064
rect 1434 928 1494 958
rect 1434 888 1444 928
rect 1484 888 1494 928
rect 978 844 1038 874
rect 1434 858 1494 888
rect 978 804 988 844
rect 1028 804 1038 844
rect 978 774 1038 804
rect 1624 844 1664 854
rect 656 694 696 704
rect 656 512 696 654
rect 808 694 848 704
rect 808 594 848 654
rect 808 544 848 554
rect 1216 694 1256 704
rect 656 462 696 472
rect 1216 348 1256 654
rect 1368 694 1408 704
rect 1368 594 1408 654
rect 1624 694 1664 804
rect 1624 644 1664 654
rect 1776 694 1816 704
rect 1368 544 1408 554
rect 1776 594 1816 654
rect 2184 694 2224 704
rect 1776 544 1816 554
rect 1994 594 2054 624
rect 1994 554 2004 594
rect 2044 554 2054 594
rect 1994 524 2054 554
rect 2184 512 2224 654
rect 2184 462 2224 472
rect 1216 298 1256 308
rect 2250 348 2310 378
rect 2250 308 2260 348
rect 2300 308 2310 348
rect 2250 278 2310 308
rect 160 26 170 66
rect 210 26 220 66
rect 160 0 220 26
<< via2 >>
rect 60 984 100 1024
rect 1444 888 1484 928
rect 988 804 1028 844
rect 1624 804 1664 844
rect 808 554 848 594
rect 656 472 696 512
rect 1368 554 1408 594
rect 1776 554 1816 594
rect 2004 554 2044 594
rect 2184 472 2224 512
rect 1216 308 1256 348
rect 2260 308 2300 348
rect 170 26 210 66
<< metal3 >>
rect 50 1024 2520 1034
rect 50 984 60 1024
rect 100 984 2520 1024
rect 50 974 2520 984
rect 1434 888 1444 928
rect 1484 888 2520 928
rect 978 804 988 844
rect 1028 804 1624 844
rect 1664 804 2520 844
rect 0 554 808 594
rect 848 554 1368 594
rect 1408 554 1776 594
rect 1816 554 1826 594
rect 1994 554 2004 594
rect 2044 554 2520 594
rect 0 472 656 512
rect 696 472 2184 512
rect 2224 472 2234 512
rect 1206 308 1216 348
rect 1256 308 2260 348
rect 2300 308 2310 348
rect 160 66 2520 76
rect 160 26 170 66
rect 210 26 2520 66
rect 160 16 2520 26
<< labels >>
rlabel metal3 0 554 60 594 0 CLK
port 1 nsew
rlabel metal3 0 472 60 512 0 WE
port 2 nsew
rlabel metal3 2460 804 2520 844 0 RCLK
port 3 nsew
rlabel metal3 2460 888 2520 928 0 RCLKB
port 4 nsew
rlabel metal3 2460 554 2520 594 0 PCB
port 5 nsew
rlabel metal3 2460 974 2520 1034 0 VSS
port 6 nsew
rlabel metal3 2460 16 2520 76 0 VDD
port 7 nsew
rlabel metal2 428 974 468 1034 0 WCLK
port 8 nsew
<< end >>

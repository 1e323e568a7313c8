magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798073038
<< checkpaint >>
rect -1970 2704 4460 2750
rect -2000 2548 4460 2704
rect -2000 -1756 4520 2548
rect -1970 -1844 4520 -1756
rect -1970 -2046 4460 -1844
<< nwell >>
rect 0 272 2448 704
<< nmos >>
rect 283 90 309 210
rect 435 90 461 210
rect 587 90 613 210
rect 843 90 869 210
rect 995 90 1021 210
rect 1147 90 1173 210
rect 1403 90 1429 210
rect 1555 90 1581 210
rect 1707 90 1733 210
rect 1963 90 1989 210
rect 2115 90 2141 210
rect 2267 90 2293 210
<< pmos >>
rect 283 454 309 574
rect 435 454 461 574
rect 587 334 613 574
rect 843 454 869 574
rect 995 454 1021 574
rect 1147 334 1173 574
rect 1403 454 1429 574
rect 1555 454 1581 574
rect 1707 334 1733 574
rect 1963 454 1989 574
rect 2115 454 2141 574
rect 2267 334 2293 574
<< ndiff >>
rect 190 166 283 210
rect 190 134 204 166
rect 236 134 283 166
rect 190 90 283 134
rect 309 90 435 210
rect 461 166 587 210
rect 461 134 508 166
rect 540 134 587 166
rect 461 90 587 134
rect 613 166 706 210
rect 613 134 660 166
rect 692 134 706 166
rect 613 90 706 134
rect 750 166 843 210
rect 750 134 764 166
rect 796 134 843 166
rect 750 90 843 134
rect 869 90 995 210
rect 1021 166 1147 210
rect 1021 134 1068 166
rect 1100 134 1147 166
rect 1021 90 1147 134
rect 1173 166 1266 210
rect 1173 134 1220 166
rect 1252 134 1266 166
rect 1173 90 1266 134
rect 1310 166 1403 210
rect 1310 134 1324 166
rect 1356 134 1403 166
rect 1310 90 1403 134
rect 1429 90 1555 210
rect 1581 166 1707 210
rect 1581 134 1628 166
rect 1660 134 1707 166
rect 1581 90 1707 134
rect 1733 166 1826 210
rect 1733 134 1780 166
rect 1812 134 1826 166
rect 1733 90 1826 134
rect 1870 166 1963 210
rect 1870 134 1884 166
rect 1916 134 1963 166
rect 1870 90 1963 134
rect 1989 90 2115 210
rect 2141 166 2267 210
rect 2141 134 2188 166
rect 2220 134 2267 166
rect 2141 90 2267 134
rect 2293 166 2386 210
rect 2293 134 2340 166
rect 2372 134 2386 166
rect 2293 90 2386 134
<< pdiff >>
rect 190 530 283 574
rect 190 498 204 530
rect 236 498 283 530
rect 190 454 283 498
rect 309 530 435 574
rect 309 498 356 530
rect 388 498 435 530
rect 309 454 435 498
rect 461 530 587 574
rect 461 498 508 530
rect 540 498 587 530
rect 461 454 587 498
rect 494 334 587 454
rect 613 560 706 574
rect 613 528 660 560
rect 692 528 706 560
rect 613 470 706 528
rect 613 438 660 470
rect 692 438 706 470
rect 750 530 843 574
rect 750 498 764 530
rect 796 498 843 530
rect 750 454 843 498
rect 869 530 995 574
rect 869 498 916 530
rect 948 498 995 530
rect 869 454 995 498
rect 1021 530 1147 574
rect 1021 498 1068 530
rect 1100 498 1147 530
rect 1021 454 1147 498
rect 613 380 706 438
rect 613 348 660 380
rect 692 348 706 380
rect 613 334 706 348
rect 1054 334 1147 454
rect 1173 560 1266 574
rect 1173 528 1220 560
rect 1252 528 1266 560
rect 1173 470 1266 528
rect 1173 438 1220 470
rect 1252 438 1266 470
rect 1310 530 1403 574
rect 1310 498 1324 530
rect 1356 498 1403 530
rect 1310 454 1403 498
rect 1429 530 1555 574
rect 1429 498 1476 530
rect 1508 498 1555 530
rect 1429 454 1555 498
rect 1581 530 1707 574
rect 1581 498 1628 530
rect 1660 498 1707 530
rect 1581 454 1707 498
rect 1173 380 1266 438
rect 1173 348 1220 380
rect 1252 348 1266 380
rect 1173 334 1266 348
rect 1614 334 1707 454
rect 1733 560 1826 574
rect 1733 528 1780 560
rect 1812 528 1826 560
rect 1733 470 1826 528
rect 1733 438 1780 470
rect 1812 438 1826 470
rect 1870 530 1963 574
rect 1870 498 1884 530
rect 1916 498 1963 530
rect 1870 454 1963 498
rect 1989 530 2115 574
rect 1989 498 2036 530
rect 2068 498 2115 530
rect 1989 454 2115 498
rect 2141 530 2267 574
rect 2141 498 2188 530
rect 2220 498 2267 530
rect 2141 454 2267 498
rect 1733 380 1826 438
rect 1733 348 1780 380
rect 1812 348 1826 380
rect 1733 334 1826 348
rect 2174 334 2267 454
rect 2293 560 2386 574
rect 2293 528 2340 560
rect 2372 528 2386 560
rect 2293 470 2386 528
rect 2293 438 2340 470
rect 2372 438 2386 470
rect 2293 380 2386 438
rect 2293 348 2340 380
rect 2372 348 2386 380
rect 2293 334 2386 348
<< ndiffc >>
rect 204 134 236 166
rect 508 134 540 166
rect 660 134 692 166
rect 764 134 796 166
rect 1068 134 1100 166
rect 1220 134 1252 166
rect 1324 134 1356 166
rect 1628 134 1660 166
rect 1780 134 1812 166
rect 1884 134 1916 166
rect 2188 134 2220 166
rect 2340 134 2372 166
<< pdiffc >>
rect 204 498 236 530
rect 356 498 388 530
rect 508 498 540 530
rect 660 528 692 560
rect 660 438 692 470
rect 764 498 796 530
rect 916 498 948 530
rect 1068 498 1100 530
rect 660 348 692 380
rect 1220 528 1252 560
rect 1220 438 1252 470
rect 1324 498 1356 530
rect 1476 498 1508 530
rect 1628 498 1660 530
rect 1220 348 1252 380
rect 1780 528 1812 560
rect 1780 438 1812 470
rect 1884 498 1916 530
rect 2036 498 2068 530
rect 2188 498 2220 530
rect 1780 348 1812 380
rect 2340 528 2372 560
rect 2340 438 2372 470
rect 2340 348 2372 380
<< psubdiff >>
rect 40 156 120 192
rect 40 124 64 156
rect 96 124 120 156
rect 40 88 120 124
<< nsubdiff >>
rect 52 608 132 644
rect 52 576 76 608
rect 108 576 132 608
rect 52 540 132 576
<< psubdiffcont >>
rect 64 124 96 156
<< nsubdiffcont >>
rect 76 576 108 608
<< poly >>
rect 283 574 309 610
rect 435 574 461 610
rect 587 574 613 610
rect 843 574 869 610
rect 995 574 1021 610
rect 1147 574 1173 610
rect 1403 574 1429 610
rect 1555 574 1581 610
rect 1707 574 1733 610
rect 1963 574 1989 610
rect 2115 574 2141 610
rect 2267 574 2293 610
rect 283 294 309 454
rect 435 294 461 454
rect 587 294 613 334
rect 843 294 869 454
rect 995 294 1021 454
rect 1147 294 1173 334
rect 1403 294 1429 454
rect 1555 294 1581 454
rect 1707 294 1733 334
rect 1963 294 1989 454
rect 2115 294 2141 454
rect 2267 294 2293 334
rect 266 280 326 294
rect 266 248 280 280
rect 312 248 326 280
rect 266 234 326 248
rect 418 280 478 294
rect 418 248 432 280
rect 464 248 478 280
rect 418 234 478 248
rect 570 280 630 294
rect 570 248 584 280
rect 616 248 630 280
rect 570 234 630 248
rect 826 280 886 294
rect 826 248 840 280
rect 872 248 886 280
rect 826 234 886 248
rect 978 280 1038 294
rect 978 248 992 280
rect 1024 248 1038 280
rect 978 234 1038 248
rect 1130 280 1190 294
rect 1130 248 1144 280
rect 1176 248 1190 280
rect 1130 234 1190 248
rect 1386 280 1446 294
rect 1386 248 1400 280
rect 1432 248 1446 280
rect 1386 234 1446 248
rect 1538 280 1598 294
rect 1538 248 1552 280
rect 1584 248 1598 280
rect 1538 234 1598 248
rect 1690 280 1750 294
rect 1690 248 1704 280
rect 1736 248 1750 280
rect 1690 234 1750 248
rect 1946 280 2006 294
rect 1946 248 1960 280
rect 1992 248 2006 280
rect 1946 234 2006 248
rect 2098 280 2158 294
rect 2098 248 2112 280
rect 2144 248 2158 280
rect 2098 234 2158 248
rect 2250 280 2310 294
rect 2250 248 2264 280
rect 2296 248 2310 280
rect 2250 234 2310 248
rect 283 210 309 234
rect 435 210 461 234
rect 587 210 613 234
rect 843 210 869 234
rect 995 210 1021 234
rect 1147 210 1173 234
rect 1403 210 1429 234
rect 1555 210 1581 234
rect 1707 210 1733 234
rect 1963 210 1989 234
rect 2115 210 2141 234
rect 2267 210 2293 234
rect 283 54 309 90
rect 435 54 461 90
rect 587 54 613 90
rect 843 54 869 90
rect 995 54 1021 90
rect 1147 54 1173 90
rect 1403 54 1429 90
rect 1555 54 1581 90
rect 1707 54 1733 90
rect 1963 54 1989 90
rect 2115 54 2141 90
rect 2267 54 2293 90
<< polycont >>
rect 280 248 312 280
rect 432 248 464 280
rect 584 248 616 280
rect 840 248 872 280
rect 992 248 1024 280
rect 1144 248 1176 280
rect 1400 248 1432 280
rect 1552 248 1584 280
rect 1704 248 1736 280
rect 1960 248 1992 280
rect 2112 248 2144 280
rect 2264 248 2296 280
<< metal1 >>
rect 30 682 2460 750
rect 30 658 170 682
rect 76 608 108 658
rect 160 642 170 658
rect 210 658 2460 682
rect 210 642 236 658
rect 160 630 236 642
rect 76 566 108 576
rect 204 530 236 630
rect 204 488 236 498
rect 356 530 388 540
rect 356 406 388 498
rect 508 530 540 658
rect 508 488 540 498
rect 654 560 698 570
rect 654 528 660 560
rect 692 528 698 560
rect 654 470 698 528
rect 764 530 796 658
rect 764 488 796 498
rect 916 530 948 540
rect 654 438 660 470
rect 692 438 698 470
rect 204 374 616 406
rect 204 166 236 374
rect 274 284 318 306
rect 274 244 276 284
rect 316 244 318 284
rect 274 222 318 244
rect 426 284 470 306
rect 426 244 428 284
rect 468 244 470 284
rect 426 222 470 244
rect 584 280 616 374
rect 584 238 616 248
rect 654 380 698 438
rect 916 406 948 498
rect 1068 530 1100 658
rect 1068 488 1100 498
rect 1214 560 1258 570
rect 1214 528 1220 560
rect 1252 528 1258 560
rect 1214 470 1258 528
rect 1324 530 1356 658
rect 1324 488 1356 498
rect 1476 530 1508 540
rect 1214 438 1220 470
rect 1252 438 1258 470
rect 654 348 660 380
rect 692 348 698 380
rect 654 196 698 348
rect 64 156 96 166
rect 204 124 236 134
rect 508 166 540 176
rect 64 74 96 124
rect 50 62 110 74
rect 50 46 60 62
rect 30 22 60 46
rect 100 46 110 62
rect 508 46 540 134
rect 654 156 656 196
rect 696 156 698 196
rect 654 134 660 156
rect 692 134 698 156
rect 654 124 698 134
rect 764 374 1176 406
rect 764 166 796 374
rect 834 284 878 306
rect 834 244 836 284
rect 876 244 878 284
rect 834 222 878 244
rect 986 284 1030 306
rect 986 244 988 284
rect 1028 244 1030 284
rect 986 222 1030 244
rect 1144 280 1176 374
rect 1144 238 1176 248
rect 1214 380 1258 438
rect 1476 406 1508 498
rect 1628 530 1660 658
rect 1628 488 1660 498
rect 1774 560 1818 570
rect 1774 548 1780 560
rect 1812 548 1818 560
rect 1774 508 1776 548
rect 1816 508 1818 548
rect 1774 470 1818 508
rect 1884 530 1916 658
rect 1884 488 1916 498
rect 2036 530 2068 540
rect 1774 438 1780 470
rect 1812 438 1818 470
rect 1214 348 1220 380
rect 1252 348 1258 380
rect 1214 284 1258 348
rect 1214 244 1216 284
rect 1256 244 1258 284
rect 764 124 796 134
rect 1068 166 1100 176
rect 1068 46 1100 134
rect 1214 166 1258 244
rect 1214 134 1220 166
rect 1252 134 1258 166
rect 1214 124 1258 134
rect 1324 374 1736 406
rect 1324 166 1356 374
rect 1394 284 1438 306
rect 1394 244 1396 284
rect 1436 244 1438 284
rect 1394 222 1438 244
rect 1546 284 1590 306
rect 1546 244 1548 284
rect 1588 244 1590 284
rect 1546 222 1590 244
rect 1704 280 1736 374
rect 1704 238 1736 248
rect 1774 380 1818 438
rect 2036 406 2068 498
rect 2188 530 2220 658
rect 2188 488 2220 498
rect 2334 560 2378 570
rect 2334 528 2340 560
rect 2372 528 2378 560
rect 2334 470 2378 528
rect 2334 460 2340 470
rect 2372 460 2378 470
rect 2334 420 2336 460
rect 2376 420 2378 460
rect 1774 348 1780 380
rect 1812 348 1818 380
rect 1324 124 1356 134
rect 1628 166 1660 176
rect 1628 46 1660 134
rect 1774 166 1818 348
rect 1774 134 1780 166
rect 1812 134 1818 166
rect 1774 124 1818 134
rect 1884 374 2296 406
rect 1884 166 1916 374
rect 1954 284 1998 306
rect 1954 244 1956 284
rect 1996 244 1998 284
rect 1954 222 1998 244
rect 2106 284 2150 306
rect 2106 244 2108 284
rect 2148 244 2150 284
rect 2106 222 2150 244
rect 2264 280 2296 374
rect 2264 238 2296 248
rect 2334 380 2378 420
rect 2334 348 2340 380
rect 2372 348 2378 380
rect 1884 124 1916 134
rect 2188 166 2220 176
rect 2188 46 2220 134
rect 2334 166 2378 348
rect 2334 134 2340 166
rect 2372 134 2378 166
rect 2334 124 2378 134
rect 100 22 2460 46
rect 30 -46 2460 22
<< via1 >>
rect 170 642 210 682
rect 276 280 316 284
rect 276 248 280 280
rect 280 248 312 280
rect 312 248 316 280
rect 276 244 316 248
rect 428 280 468 284
rect 428 248 432 280
rect 432 248 464 280
rect 464 248 468 280
rect 428 244 468 248
rect 60 22 100 62
rect 656 166 696 196
rect 656 156 660 166
rect 660 156 692 166
rect 692 156 696 166
rect 836 280 876 284
rect 836 248 840 280
rect 840 248 872 280
rect 872 248 876 280
rect 836 244 876 248
rect 988 280 1028 284
rect 988 248 992 280
rect 992 248 1024 280
rect 1024 248 1028 280
rect 988 244 1028 248
rect 1776 528 1780 548
rect 1780 528 1812 548
rect 1812 528 1816 548
rect 1776 508 1816 528
rect 1216 244 1256 284
rect 1396 280 1436 284
rect 1396 248 1400 280
rect 1400 248 1432 280
rect 1432 248 1436 280
rect 1396 244 1436 248
rect 1548 280 1588 284
rect 1548 248 1552 280
rect 1552 248 1584 280
rect 1584 248 1588 280
rect 1548 244 1588 248
rect 2336 438 2340 460
rect 2340 438 2372 460
rect 2372 438 2376 460
rect 2336 420 2376 438
rect 1956 280 1996 284
rect 1956 248 1960 280
rect 1960 248 1992 280
rect 1992 248 1996 280
rect 1956 244 1996 248
rect 2108 280 2148 284
rect 2108 248 2112 280
rect 2112 248 2144 280
rect 2144 248 2148 280
rect 2108 244 2148 248
<< metal2 >>
rect 50 62 110 704
rect 50 22 60 62
rect 100 22 110 62
rect 50 0 110 22
rect 160 682 220 704
rect 160 642 170 682
rect 210 642 220 682
rect 160 0 220 642
rect 266 284 326 314
rect 266 244 276 284
rect 316 244 326 284
rect 266 214 326 244
rect 428 284 468 704
rect 988 650 1028 704
rect 428 94 468 244
rect 826 284 886 314
rect 826 244 836 284
rect 876 244 886 284
rect 646 196 706 226
rect 826 214 886 244
rect 988 284 1028 610
rect 2108 650 2148 660
rect 1766 548 1826 578
rect 1766 508 1776 548
rect 1816 508 1826 548
rect 1766 478 1826 508
rect 1396 460 1436 470
rect 646 156 656 196
rect 696 156 706 196
rect 646 126 706 156
rect 428 0 468 54
rect 988 0 1028 244
rect 1206 284 1266 314
rect 1206 244 1216 284
rect 1256 244 1266 284
rect 1206 214 1266 244
rect 1396 284 1436 420
rect 1956 460 1996 470
rect 1396 234 1436 244
rect 1548 284 1588 294
rect 1548 94 1588 244
rect 1956 284 1996 420
rect 1956 234 1996 244
rect 2108 284 2148 610
rect 2326 460 2386 490
rect 2326 420 2336 460
rect 2376 420 2386 460
rect 2326 390 2386 420
rect 2108 234 2148 244
rect 1548 44 1588 54
<< via2 >>
rect 276 244 316 284
rect 988 610 1028 650
rect 836 244 876 284
rect 2108 610 2148 650
rect 1776 508 1816 548
rect 1396 420 1436 460
rect 656 156 696 196
rect 428 54 468 94
rect 1216 244 1256 284
rect 1956 420 1996 460
rect 2336 420 2376 460
rect 1548 54 1588 94
<< metal3 >>
rect 978 610 988 650
rect 1028 610 2108 650
rect 2148 610 2158 650
rect 1766 508 1776 548
rect 1816 508 2520 548
rect 0 420 1396 460
rect 1436 420 1956 460
rect 1996 420 2006 460
rect 2326 420 2336 460
rect 2376 420 2520 460
rect 0 244 276 284
rect 316 244 836 284
rect 876 244 886 284
rect 1206 244 1216 284
rect 1256 244 2520 284
rect 646 156 656 196
rect 696 156 2520 196
rect 418 54 428 94
rect 468 54 1548 94
rect 1588 54 1598 94
<< labels >>
rlabel metal3 0 244 60 284 0 SEL0
port 1 nsew
rlabel metal3 0 420 60 460 0 SEL1
port 2 nsew
rlabel metal3 2460 156 2520 196 0 WWL0
port 3 nsew
rlabel metal3 2460 244 2520 284 0 RWL0
port 4 nsew
rlabel metal3 2460 508 2520 548 0 WWL1
port 5 nsew
rlabel metal3 2460 420 2520 460 0 RWL1
port 6 nsew
rlabel metal2 428 322 468 382 0 WCLK
port 7 nsew
rlabel metal2 988 322 1028 382 0 RCLK
port 8 nsew
rlabel metal2 50 322 110 382 0 VSS
port 9 nsew
rlabel metal2 160 322 220 382 0 VDD
port 10 nsew
<< end >>

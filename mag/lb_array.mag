magic
tech ihp-sg13g2
timestamp 1798072655
<< checkpaint >>
rect -1020 -1046 4668 3862
<< metal2 >>
rect 62 0 82 30
rect 146 0 166 30
rect 275 0 295 30
rect 404 0 424 30
rect 488 0 508 30
rect 617 0 637 30
rect 746 0 766 30
rect 830 0 850 30
rect 974 0 994 30
rect 1058 0 1078 30
rect 1187 0 1207 30
rect 1316 0 1336 30
rect 1400 0 1420 30
rect 1529 0 1549 30
rect 1658 0 1678 30
rect 1742 0 1762 30
rect 1886 0 1906 30
rect 1970 0 1990 30
rect 2099 0 2119 30
rect 2228 0 2248 30
rect 2312 0 2332 30
rect 2441 0 2461 30
rect 2570 0 2590 30
rect 2654 0 2674 30
rect 2798 0 2818 30
rect 2882 0 2902 30
rect 3011 0 3031 30
rect 3140 0 3160 30
rect 3224 0 3244 30
rect 3353 0 3373 30
rect 3482 0 3502 30
rect 3566 0 3586 30
<< metal3 >>
rect 0 2718 30 2738
rect 0 2674 30 2694
rect 0 2586 30 2606
rect 0 2542 30 2562
rect 0 2366 30 2386
rect 0 2322 30 2342
rect 0 2234 30 2254
rect 0 2190 30 2210
rect 0 2014 30 2034
rect 0 1970 30 1990
rect 0 1882 30 1902
rect 0 1838 30 1858
rect 0 1662 30 1682
rect 0 1618 30 1638
rect 0 1530 30 1550
rect 0 1486 30 1506
rect 0 1310 30 1330
rect 0 1266 30 1286
rect 0 1178 30 1198
rect 0 1134 30 1154
rect 0 958 30 978
rect 0 914 30 934
rect 0 826 30 846
rect 0 782 30 802
rect 0 606 30 626
rect 0 562 30 582
rect 0 474 30 494
rect 0 430 30 450
rect 0 254 30 274
rect 0 210 30 230
rect 0 122 30 142
rect 0 78 30 98
rect 0 -12 30 12
use bitcell_8t  bitcell_8t_0
timestamp 1798072654
transform 1 0 0 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_1
timestamp 1798072654
transform -1 0 912 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_2
timestamp 1798072654
transform 1 0 912 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_3
timestamp 1798072654
transform -1 0 1824 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_4
timestamp 1798072654
transform 1 0 1824 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_5
timestamp 1798072654
transform -1 0 2736 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_6
timestamp 1798072654
transform 1 0 2736 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_7
timestamp 1798072654
transform -1 0 3648 0 1 0
box -20 -46 456 222
use bitcell_8t  bitcell_8t_8
timestamp 1798072654
transform 1 0 0 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_9
timestamp 1798072654
transform -1 0 912 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_10
timestamp 1798072654
transform 1 0 912 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_11
timestamp 1798072654
transform -1 0 1824 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_12
timestamp 1798072654
transform 1 0 1824 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_13
timestamp 1798072654
transform -1 0 2736 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_14
timestamp 1798072654
transform 1 0 2736 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_15
timestamp 1798072654
transform -1 0 3648 0 -1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_16
timestamp 1798072654
transform 1 0 0 0 1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_17
timestamp 1798072654
transform -1 0 912 0 1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_18
timestamp 1798072654
transform 1 0 912 0 1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_19
timestamp 1798072654
transform -1 0 1824 0 1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_20
timestamp 1798072654
transform 1 0 1824 0 1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_21
timestamp 1798072654
transform -1 0 2736 0 1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_22
timestamp 1798072654
transform 1 0 2736 0 1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_23
timestamp 1798072654
transform -1 0 3648 0 1 352
box -20 -46 456 222
use bitcell_8t  bitcell_8t_24
timestamp 1798072654
transform 1 0 0 0 -1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_25
timestamp 1798072654
transform -1 0 912 0 -1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_26
timestamp 1798072654
transform 1 0 912 0 -1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_27
timestamp 1798072654
transform -1 0 1824 0 -1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_28
timestamp 1798072654
transform 1 0 1824 0 -1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_29
timestamp 1798072654
transform -1 0 2736 0 -1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_30
timestamp 1798072654
transform 1 0 2736 0 -1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_31
timestamp 1798072654
transform -1 0 3648 0 -1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_32
timestamp 1798072654
transform 1 0 0 0 1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_33
timestamp 1798072654
transform -1 0 912 0 1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_34
timestamp 1798072654
transform 1 0 912 0 1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_35
timestamp 1798072654
transform -1 0 1824 0 1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_36
timestamp 1798072654
transform 1 0 1824 0 1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_37
timestamp 1798072654
transform -1 0 2736 0 1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_38
timestamp 1798072654
transform 1 0 2736 0 1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_39
timestamp 1798072654
transform -1 0 3648 0 1 704
box -20 -46 456 222
use bitcell_8t  bitcell_8t_40
timestamp 1798072654
transform 1 0 0 0 -1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_41
timestamp 1798072654
transform -1 0 912 0 -1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_42
timestamp 1798072654
transform 1 0 912 0 -1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_43
timestamp 1798072654
transform -1 0 1824 0 -1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_44
timestamp 1798072654
transform 1 0 1824 0 -1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_45
timestamp 1798072654
transform -1 0 2736 0 -1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_46
timestamp 1798072654
transform 1 0 2736 0 -1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_47
timestamp 1798072654
transform -1 0 3648 0 -1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_48
timestamp 1798072654
transform 1 0 0 0 1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_49
timestamp 1798072654
transform -1 0 912 0 1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_50
timestamp 1798072654
transform 1 0 912 0 1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_51
timestamp 1798072654
transform -1 0 1824 0 1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_52
timestamp 1798072654
transform 1 0 1824 0 1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_53
timestamp 1798072654
transform -1 0 2736 0 1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_54
timestamp 1798072654
transform 1 0 2736 0 1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_55
timestamp 1798072654
transform -1 0 3648 0 1 1056
box -20 -46 456 222
use bitcell_8t  bitcell_8t_56
timestamp 1798072654
transform 1 0 0 0 -1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_57
timestamp 1798072654
transform -1 0 912 0 -1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_58
timestamp 1798072654
transform 1 0 912 0 -1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_59
timestamp 1798072654
transform -1 0 1824 0 -1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_60
timestamp 1798072654
transform 1 0 1824 0 -1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_61
timestamp 1798072654
transform -1 0 2736 0 -1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_62
timestamp 1798072654
transform 1 0 2736 0 -1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_63
timestamp 1798072654
transform -1 0 3648 0 -1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_64
timestamp 1798072654
transform 1 0 0 0 1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_65
timestamp 1798072654
transform -1 0 912 0 1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_66
timestamp 1798072654
transform 1 0 912 0 1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_67
timestamp 1798072654
transform -1 0 1824 0 1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_68
timestamp 1798072654
transform 1 0 1824 0 1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_69
timestamp 1798072654
transform -1 0 2736 0 1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_70
timestamp 1798072654
transform 1 0 2736 0 1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_71
timestamp 1798072654
transform -1 0 3648 0 1 1408
box -20 -46 456 222
use bitcell_8t  bitcell_8t_72
timestamp 1798072654
transform 1 0 0 0 -1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_73
timestamp 1798072654
transform -1 0 912 0 -1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_74
timestamp 1798072654
transform 1 0 912 0 -1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_75
timestamp 1798072654
transform -1 0 1824 0 -1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_76
timestamp 1798072654
transform 1 0 1824 0 -1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_77
timestamp 1798072654
transform -1 0 2736 0 -1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_78
timestamp 1798072654
transform 1 0 2736 0 -1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_79
timestamp 1798072654
transform -1 0 3648 0 -1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_80
timestamp 1798072654
transform 1 0 0 0 1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_81
timestamp 1798072654
transform -1 0 912 0 1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_82
timestamp 1798072654
transform 1 0 912 0 1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_83
timestamp 1798072654
transform -1 0 1824 0 1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_84
timestamp 1798072654
transform 1 0 1824 0 1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_85
timestamp 1798072654
transform -1 0 2736 0 1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_86
timestamp 1798072654
transform 1 0 2736 0 1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_87
timestamp 1798072654
transform -1 0 3648 0 1 1760
box -20 -46 456 222
use bitcell_8t  bitcell_8t_88
timestamp 1798072654
transform 1 0 0 0 -1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_89
timestamp 1798072654
transform -1 0 912 0 -1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_90
timestamp 1798072654
transform 1 0 912 0 -1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_91
timestamp 1798072654
transform -1 0 1824 0 -1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_92
timestamp 1798072654
transform 1 0 1824 0 -1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_93
timestamp 1798072654
transform -1 0 2736 0 -1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_94
timestamp 1798072654
transform 1 0 2736 0 -1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_95
timestamp 1798072654
transform -1 0 3648 0 -1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_96
timestamp 1798072654
transform 1 0 0 0 1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_97
timestamp 1798072654
transform -1 0 912 0 1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_98
timestamp 1798072654
transform 1 0 912 0 1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_99
timestamp 1798072654
transform -1 0 1824 0 1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_100
timestamp 1798072654
transform 1 0 1824 0 1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_101
timestamp 1798072654
transform -1 0 2736 0 1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_102
timestamp 1798072654
transform 1 0 2736 0 1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_103
timestamp 1798072654
transform -1 0 3648 0 1 2112
box -20 -46 456 222
use bitcell_8t  bitcell_8t_104
timestamp 1798072654
transform 1 0 0 0 -1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_105
timestamp 1798072654
transform -1 0 912 0 -1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_106
timestamp 1798072654
transform 1 0 912 0 -1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_107
timestamp 1798072654
transform -1 0 1824 0 -1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_108
timestamp 1798072654
transform 1 0 1824 0 -1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_109
timestamp 1798072654
transform -1 0 2736 0 -1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_110
timestamp 1798072654
transform 1 0 2736 0 -1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_111
timestamp 1798072654
transform -1 0 3648 0 -1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_112
timestamp 1798072654
transform 1 0 0 0 1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_113
timestamp 1798072654
transform -1 0 912 0 1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_114
timestamp 1798072654
transform 1 0 912 0 1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_115
timestamp 1798072654
transform -1 0 1824 0 1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_116
timestamp 1798072654
transform 1 0 1824 0 1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_117
timestamp 1798072654
transform -1 0 2736 0 1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_118
timestamp 1798072654
transform 1 0 2736 0 1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_119
timestamp 1798072654
transform -1 0 3648 0 1 2464
box -20 -46 456 222
use bitcell_8t  bitcell_8t_120
timestamp 1798072654
transform 1 0 0 0 -1 2816
box -20 -46 456 222
use bitcell_8t  bitcell_8t_121
timestamp 1798072654
transform -1 0 912 0 -1 2816
box -20 -46 456 222
use bitcell_8t  bitcell_8t_122
timestamp 1798072654
transform 1 0 912 0 -1 2816
box -20 -46 456 222
use bitcell_8t  bitcell_8t_123
timestamp 1798072654
transform -1 0 1824 0 -1 2816
box -20 -46 456 222
use bitcell_8t  bitcell_8t_124
timestamp 1798072654
transform 1 0 1824 0 -1 2816
box -20 -46 456 222
use bitcell_8t  bitcell_8t_125
timestamp 1798072654
transform -1 0 2736 0 -1 2816
box -20 -46 456 222
use bitcell_8t  bitcell_8t_126
timestamp 1798072654
transform 1 0 2736 0 -1 2816
box -20 -46 456 222
use bitcell_8t  bitcell_8t_127
timestamp 1798072654
transform -1 0 3648 0 -1 2816
box -20 -46 456 222
<< labels >>
rlabel metal3 0 78 30 98 0 WWL[0]
port 1 nsew
rlabel metal3 0 122 30 142 0 RWL[0]
port 2 nsew
rlabel metal3 0 254 30 274 0 WWL[1]
port 3 nsew
rlabel metal3 0 210 30 230 0 RWL[1]
port 4 nsew
rlabel metal3 0 430 30 450 0 WWL[2]
port 5 nsew
rlabel metal3 0 474 30 494 0 RWL[2]
port 6 nsew
rlabel metal3 0 606 30 626 0 WWL[3]
port 7 nsew
rlabel metal3 0 562 30 582 0 RWL[3]
port 8 nsew
rlabel metal3 0 782 30 802 0 WWL[4]
port 9 nsew
rlabel metal3 0 826 30 846 0 RWL[4]
port 10 nsew
rlabel metal3 0 958 30 978 0 WWL[5]
port 11 nsew
rlabel metal3 0 914 30 934 0 RWL[5]
port 12 nsew
rlabel metal3 0 1134 30 1154 0 WWL[6]
port 13 nsew
rlabel metal3 0 1178 30 1198 0 RWL[6]
port 14 nsew
rlabel metal3 0 1310 30 1330 0 WWL[7]
port 15 nsew
rlabel metal3 0 1266 30 1286 0 RWL[7]
port 16 nsew
rlabel metal3 0 1486 30 1506 0 WWL[8]
port 17 nsew
rlabel metal3 0 1530 30 1550 0 RWL[8]
port 18 nsew
rlabel metal3 0 1662 30 1682 0 WWL[9]
port 19 nsew
rlabel metal3 0 1618 30 1638 0 RWL[9]
port 20 nsew
rlabel metal3 0 1838 30 1858 0 WWL[10]
port 21 nsew
rlabel metal3 0 1882 30 1902 0 RWL[10]
port 22 nsew
rlabel metal3 0 2014 30 2034 0 WWL[11]
port 23 nsew
rlabel metal3 0 1970 30 1990 0 RWL[11]
port 24 nsew
rlabel metal3 0 2190 30 2210 0 WWL[12]
port 25 nsew
rlabel metal3 0 2234 30 2254 0 RWL[12]
port 26 nsew
rlabel metal3 0 2366 30 2386 0 WWL[13]
port 27 nsew
rlabel metal3 0 2322 30 2342 0 RWL[13]
port 28 nsew
rlabel metal3 0 2542 30 2562 0 WWL[14]
port 29 nsew
rlabel metal3 0 2586 30 2606 0 RWL[14]
port 30 nsew
rlabel metal3 0 2718 30 2738 0 WWL[15]
port 31 nsew
rlabel metal3 0 2674 30 2694 0 RWL[15]
port 32 nsew
rlabel metal2 146 0 166 30 0 WBL[0]
port 33 nsew
rlabel metal2 404 0 424 30 0 WBLB[0]
port 34 nsew
rlabel metal2 62 0 82 30 0 RBL[0]
port 35 nsew
rlabel metal2 275 0 295 30 0 VDD
port 36 nsew
rlabel metal2 746 0 766 30 0 WBL[1]
port 37 nsew
rlabel metal2 488 0 508 30 0 WBLB[1]
port 38 nsew
rlabel metal2 830 0 850 30 0 RBL[1]
port 39 nsew
rlabel metal2 617 0 637 30 0 VDD
port 36 nsew
rlabel metal2 1058 0 1078 30 0 WBL[2]
port 40 nsew
rlabel metal2 1316 0 1336 30 0 WBLB[2]
port 41 nsew
rlabel metal2 974 0 994 30 0 RBL[2]
port 42 nsew
rlabel metal2 1187 0 1207 30 0 VDD
port 36 nsew
rlabel metal2 1658 0 1678 30 0 WBL[3]
port 43 nsew
rlabel metal2 1400 0 1420 30 0 WBLB[3]
port 44 nsew
rlabel metal2 1742 0 1762 30 0 RBL[3]
port 45 nsew
rlabel metal2 1529 0 1549 30 0 VDD
port 36 nsew
rlabel metal2 1970 0 1990 30 0 WBL[4]
port 46 nsew
rlabel metal2 2228 0 2248 30 0 WBLB[4]
port 47 nsew
rlabel metal2 1886 0 1906 30 0 RBL[4]
port 48 nsew
rlabel metal2 2099 0 2119 30 0 VDD
port 36 nsew
rlabel metal2 2570 0 2590 30 0 WBL[5]
port 49 nsew
rlabel metal2 2312 0 2332 30 0 WBLB[5]
port 50 nsew
rlabel metal2 2654 0 2674 30 0 RBL[5]
port 51 nsew
rlabel metal2 2441 0 2461 30 0 VDD
port 36 nsew
rlabel metal2 2882 0 2902 30 0 WBL[6]
port 52 nsew
rlabel metal2 3140 0 3160 30 0 WBLB[6]
port 53 nsew
rlabel metal2 2798 0 2818 30 0 RBL[6]
port 54 nsew
rlabel metal2 3011 0 3031 30 0 VDD
port 36 nsew
rlabel metal2 3482 0 3502 30 0 WBL[7]
port 55 nsew
rlabel metal2 3224 0 3244 30 0 WBLB[7]
port 56 nsew
rlabel metal2 3566 0 3586 30 0 RBL[7]
port 57 nsew
rlabel metal2 3353 0 3373 30 0 VDD
port 36 nsew
rlabel metal3 0 -12 30 12 0 VSS
port 58 nsew
<< end >>

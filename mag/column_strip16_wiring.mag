magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798022704
<< checkpaint >>
rect -4710 8824 2030 10722
rect 36822 9906 40898 9914
rect -4718 5630 2030 8824
rect 36400 5846 40898 9906
rect 36822 5838 40898 5846
rect -4718 4748 1551 5630
rect -2989 3882 1551 4748
rect 36830 2944 40890 5838
rect 36622 2936 40890 2944
rect 36400 2636 40890 2936
rect 36400 -1124 40898 2636
rect 36622 -1132 40898 -1124
rect 36822 -1440 40898 -1132
<< metal1 >>
rect -220 8272 -160 8282
rect -220 8232 -210 8272
rect -170 8232 -160 8272
rect -220 8222 -160 8232
rect -2710 6806 -2650 6816
rect -2710 6766 -2700 6806
rect -2660 6766 -2650 6806
rect -2710 6756 -2650 6766
rect 38630 926 38690 936
rect 38630 886 38640 926
rect 38680 886 38690 926
rect 38630 876 38690 886
rect 38830 618 38890 628
rect 38830 578 38840 618
rect 38880 578 38890 618
rect 38830 568 38890 578
<< via1 >>
rect -210 8232 -170 8272
rect -2700 6766 -2660 6806
rect 38640 886 38680 926
rect 38840 578 38880 618
<< metal2 >>
rect -228 8272 -152 8290
rect -228 8232 -210 8272
rect -170 8232 -152 8272
rect -228 8214 -152 8232
rect -2130 7616 -2054 7634
rect -2130 7576 -2112 7616
rect -2072 7576 -2054 7616
rect -2130 7558 -2054 7576
rect -2718 6806 -2642 6824
rect -2718 6766 -2700 6806
rect -2660 6766 -2642 6806
rect -2718 6748 -2642 6766
rect 38622 926 38698 944
rect 38622 886 38640 926
rect 38680 886 38698 926
rect 38622 868 38698 886
rect 38822 618 38898 636
rect 38822 578 38840 618
rect 38880 578 38898 618
rect 38822 560 38898 578
<< via2 >>
rect -210 8232 -170 8272
rect -2112 7576 -2072 7616
rect -2700 6766 -2660 6806
rect 38640 886 38680 926
rect 38840 578 38880 618
<< metal3 >>
rect -517 8590 -441 8608
rect -517 8550 -499 8590
rect -459 8550 -441 8590
rect -517 8532 -441 8550
rect -997 8020 -921 8038
rect -997 7980 -979 8020
rect -939 7980 -921 8020
rect -997 7962 -921 7980
rect -2130 7616 -2054 7634
rect -2130 7576 -2112 7616
rect -2072 7576 -2054 7616
rect -2130 7558 -2054 7576
rect -2718 6806 -2642 6824
rect -2718 6766 -2700 6806
rect -2660 6766 -2642 6806
rect -2718 6748 -2642 6766
rect -989 5882 -929 7962
rect -509 5882 -449 8532
rect -228 8272 -152 8290
rect -228 8232 -210 8272
rect -170 8232 -152 8272
rect -228 8214 -152 8232
rect -220 7914 -160 8214
rect -228 7896 -152 7914
rect -228 7856 -210 7896
rect -170 7856 -152 7896
rect -228 7838 -152 7856
rect 38822 7896 38898 7914
rect 38822 7856 38840 7896
rect 38880 7856 38898 7896
rect 38822 7838 38898 7856
rect 38622 926 38698 944
rect 38622 886 38640 926
rect 38680 886 38698 926
rect 38622 868 38698 886
rect 38830 636 38890 7838
rect 38822 618 38898 636
rect 38822 578 38840 618
rect 38880 578 38898 618
rect 38822 560 38898 578
<< via3 >>
rect -499 8550 -459 8590
rect -979 7980 -939 8020
rect -2112 7576 -2072 7616
rect -2700 6766 -2660 6806
rect -210 7856 -170 7896
rect 38840 7856 38880 7896
rect 38640 886 38680 926
<< metal4 >>
rect -2710 8662 30 8722
rect -2710 6824 -2650 8662
rect -517 8600 -441 8608
rect -517 8590 30 8600
rect -517 8550 -499 8590
rect -459 8550 30 8590
rect -517 8540 30 8550
rect -517 8532 -441 8540
rect -997 8030 -921 8038
rect -997 8020 30 8030
rect -997 7980 -979 8020
rect -939 7980 30 8020
rect -997 7970 30 7980
rect -997 7962 -921 7970
rect -228 7906 -152 7914
rect 38822 7906 38898 7914
rect -228 7896 30 7906
rect -228 7856 -210 7896
rect -170 7856 30 7896
rect -228 7846 30 7856
rect 38400 7896 38898 7906
rect 38400 7856 38840 7896
rect 38880 7856 38898 7896
rect 38400 7846 38898 7856
rect -228 7838 -152 7846
rect 38822 7838 38898 7846
rect -2122 7634 30 7690
rect -2130 7630 30 7634
rect -2130 7616 -2054 7630
rect -2130 7576 -2112 7616
rect -2072 7576 -2054 7616
rect -2130 7558 -2054 7576
rect -2718 6806 -2642 6824
rect -2718 6766 -2700 6806
rect -2660 6766 -2642 6806
rect -2718 6748 -2642 6766
rect 38622 936 38698 944
rect 38400 926 38698 936
rect 38400 886 38640 926
rect 38680 886 38698 926
rect 38400 876 38698 886
rect 38622 868 38698 876
<< end >>

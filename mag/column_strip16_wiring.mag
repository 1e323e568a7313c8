magic
tech ihp-sg13g2
timestamp 1798003119
<< checkpaint >>
rect -2355 4412 1015 5361
rect 18411 4953 20449 4957
rect -2359 2815 1015 4412
rect 18200 2923 20449 4953
rect 18411 2919 20449 2923
rect -2359 2779 -27 2815
rect -2359 2374 -321 2779
rect 18415 1472 20445 2919
rect 18311 1468 20445 1472
rect 18200 1318 20445 1468
rect 18200 -562 20449 1318
rect 18311 -566 20449 -562
rect 18411 -720 20449 -566
<< metal1 >>
rect -110 4136 -80 4141
rect -110 4116 -105 4136
rect -85 4116 -80 4136
rect -110 4111 -80 4116
rect -1355 3403 -1325 3408
rect -1355 3383 -1350 3403
rect -1330 3383 -1325 3403
rect -1355 3378 -1325 3383
rect 19315 463 19345 468
rect 19315 443 19320 463
rect 19340 443 19345 463
rect 19315 438 19345 443
rect 19415 309 19445 314
rect 19415 289 19420 309
rect 19440 289 19445 309
rect 19415 284 19445 289
<< via1 >>
rect -105 4116 -85 4136
rect -1350 3383 -1330 3403
rect 19320 443 19340 463
rect 19420 289 19440 309
<< metal2 >>
rect -114 4136 -76 4145
rect -114 4116 -105 4136
rect -85 4116 -76 4136
rect -114 4107 -76 4116
rect -1065 3808 -1027 3817
rect -1065 3788 -1056 3808
rect -1036 3788 -1027 3808
rect -1065 3779 -1027 3788
rect -1359 3403 -1321 3412
rect -1359 3383 -1350 3403
rect -1330 3383 -1321 3403
rect -1359 3374 -1321 3383
rect 19311 463 19349 472
rect 19311 443 19320 463
rect 19340 443 19349 463
rect 19311 434 19349 443
rect 19411 309 19449 318
rect 19411 289 19420 309
rect 19440 289 19449 309
rect 19411 280 19449 289
<< via2 >>
rect -105 4116 -85 4136
rect -1056 3788 -1036 3808
rect -1350 3383 -1330 3403
rect 19320 443 19340 463
rect 19420 289 19440 309
<< metal3 >>
rect -114 4136 -76 4145
rect -114 4116 -105 4136
rect -85 4116 -76 4136
rect -114 4107 -76 4116
rect 19411 3948 19449 3957
rect 19411 3928 19420 3948
rect 19440 3928 19449 3948
rect 19411 3919 19449 3928
rect -1065 3808 -1027 3817
rect -1065 3788 -1056 3808
rect -1036 3788 -1027 3808
rect -1065 3779 -1027 3788
rect -1359 3403 -1321 3412
rect -1359 3383 -1350 3403
rect -1330 3383 -1321 3403
rect -1359 3374 -1321 3383
rect 19311 463 19349 472
rect 19311 443 19320 463
rect 19340 443 19349 463
rect 19311 434 19349 443
rect 19415 318 19445 3919
rect 19411 309 19449 318
rect 19411 289 19420 309
rect 19440 289 19449 309
rect 19411 280 19449 289
<< via3 >>
rect -105 4116 -85 4136
rect 19420 3928 19440 3948
rect -1056 3788 -1036 3808
rect -1350 3383 -1330 3403
rect 19320 443 19340 463
<< metal4 >>
rect -1355 4331 15 4361
rect -1355 3412 -1325 4331
rect -114 4136 -76 4145
rect -114 4116 -105 4136
rect -85 4116 -76 4136
rect -114 4107 -76 4116
rect -110 3953 -80 4107
rect 19411 3953 19449 3957
rect -110 3923 15 3953
rect 19200 3948 19449 3953
rect 19200 3928 19420 3948
rect 19440 3928 19449 3948
rect 19200 3923 19449 3928
rect 19411 3919 19449 3923
rect -1061 3817 15 3845
rect -1065 3815 15 3817
rect -1065 3808 -1027 3815
rect -1065 3788 -1056 3808
rect -1036 3788 -1027 3808
rect -1065 3779 -1027 3788
rect -1359 3403 -1321 3412
rect -1359 3383 -1350 3403
rect -1330 3383 -1321 3403
rect -1359 3374 -1321 3383
rect 19311 468 19349 472
rect 19200 463 19349 468
rect 19200 443 19320 463
rect 19340 443 19349 463
rect 19200 438 19349 443
rect 19311 434 19349 438
<< end >>

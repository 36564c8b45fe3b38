magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -22000 -22000 22000 22000
<< nwell >>
rect -48 480 2544 1092
<< nmos >>
rect 160 102 186 262
rect 364 102 390 162
rect 568 102 768 162
rect 946 102 972 262
rect 1150 102 1176 262
rect 1264 102 1290 162
rect 1468 102 1494 262
rect 1672 102 1698 256
rect 1774 102 1800 256
rect 1978 102 2004 162
rect 2284 102 2310 262
<< pmos >>
rect 160 690 186 906
rect 364 816 390 906
rect 568 690 768 906
rect 946 816 972 906
rect 1150 834 1176 906
rect 1264 766 1290 906
rect 1468 810 1494 906
rect 1672 690 1698 906
rect 1774 690 1800 906
rect 1978 690 2004 906
rect 2080 690 2106 906
rect 2284 690 2310 906
<< ndiff >>
rect 92 216 160 262
rect 92 184 106 216
rect 138 184 160 216
rect 92 148 160 184
rect 92 116 106 148
rect 138 116 160 148
rect 92 102 160 116
rect 186 216 254 262
rect 186 184 208 216
rect 240 184 254 216
rect 186 148 254 184
rect 878 216 946 262
rect 878 184 892 216
rect 924 184 946 216
rect 186 116 208 148
rect 240 116 254 148
rect 186 102 254 116
rect 296 148 364 162
rect 296 116 310 148
rect 342 116 364 148
rect 296 102 364 116
rect 390 148 458 162
rect 390 116 412 148
rect 444 116 458 148
rect 390 102 458 116
rect 500 148 568 162
rect 500 116 514 148
rect 546 116 568 148
rect 500 102 568 116
rect 768 148 836 162
rect 768 116 790 148
rect 822 116 836 148
rect 768 102 836 116
rect 878 148 946 184
rect 878 116 892 148
rect 924 116 946 148
rect 878 102 946 116
rect 972 216 1040 262
rect 972 184 994 216
rect 1026 184 1040 216
rect 972 148 1040 184
rect 972 116 994 148
rect 1026 116 1040 148
rect 972 102 1040 116
rect 1082 216 1150 262
rect 1082 184 1096 216
rect 1128 184 1150 216
rect 1082 148 1150 184
rect 1082 116 1096 148
rect 1128 116 1150 148
rect 1082 102 1150 116
rect 1176 216 1250 262
rect 1176 184 1204 216
rect 1236 184 1250 216
rect 1176 162 1250 184
rect 1400 216 1468 262
rect 1400 184 1414 216
rect 1446 184 1468 216
rect 1176 148 1264 162
rect 1176 116 1204 148
rect 1236 116 1264 148
rect 1176 102 1264 116
rect 1290 148 1358 162
rect 1290 116 1312 148
rect 1344 116 1358 148
rect 1290 102 1358 116
rect 1400 148 1468 184
rect 1400 116 1414 148
rect 1446 116 1468 148
rect 1400 102 1468 116
rect 1494 216 1562 262
rect 1494 184 1516 216
rect 1548 184 1562 216
rect 1494 148 1562 184
rect 1494 116 1516 148
rect 1548 116 1562 148
rect 1494 102 1562 116
rect 1604 216 1672 256
rect 1604 184 1618 216
rect 1650 184 1672 216
rect 1604 148 1672 184
rect 1604 116 1618 148
rect 1650 116 1672 148
rect 1604 102 1672 116
rect 1698 216 1774 256
rect 1698 184 1720 216
rect 1752 184 1774 216
rect 1698 148 1774 184
rect 1698 116 1720 148
rect 1752 116 1774 148
rect 1698 102 1774 116
rect 1800 216 1868 256
rect 1800 184 1822 216
rect 1854 184 1868 216
rect 1800 148 1868 184
rect 2216 216 2284 262
rect 2216 184 2230 216
rect 2262 184 2284 216
rect 1800 116 1822 148
rect 1854 116 1868 148
rect 1800 102 1868 116
rect 1910 148 1978 162
rect 1910 116 1924 148
rect 1956 116 1978 148
rect 1910 102 1978 116
rect 2004 148 2072 162
rect 2004 116 2026 148
rect 2058 116 2072 148
rect 2004 102 2072 116
rect 2216 148 2284 184
rect 2216 116 2230 148
rect 2262 116 2284 148
rect 2216 102 2284 116
rect 2310 216 2378 262
rect 2310 184 2332 216
rect 2364 184 2378 216
rect 2310 148 2378 184
rect 2310 116 2332 148
rect 2364 116 2378 148
rect 2310 102 2378 116
<< pdiff >>
rect 92 892 160 906
rect 92 860 106 892
rect 138 860 160 892
rect 92 824 160 860
rect 92 792 106 824
rect 138 792 160 824
rect 92 756 160 792
rect 92 724 106 756
rect 138 724 160 756
rect 92 690 160 724
rect 186 892 254 906
rect 186 860 208 892
rect 240 860 254 892
rect 186 824 254 860
rect 186 792 208 824
rect 240 792 254 824
rect 296 892 364 906
rect 296 860 310 892
rect 342 860 364 892
rect 296 816 364 860
rect 390 892 458 906
rect 390 860 412 892
rect 444 860 458 892
rect 390 816 458 860
rect 500 892 568 906
rect 500 860 514 892
rect 546 860 568 892
rect 500 824 568 860
rect 186 756 254 792
rect 186 724 208 756
rect 240 724 254 756
rect 186 690 254 724
rect 500 792 514 824
rect 546 792 568 824
rect 500 756 568 792
rect 500 724 514 756
rect 546 724 568 756
rect 500 690 568 724
rect 768 892 836 906
rect 768 860 790 892
rect 822 860 836 892
rect 768 824 836 860
rect 768 792 790 824
rect 822 792 836 824
rect 878 892 946 906
rect 878 860 892 892
rect 924 860 946 892
rect 878 816 946 860
rect 972 892 1040 906
rect 972 860 994 892
rect 1026 860 1040 892
rect 972 816 1040 860
rect 1082 892 1150 906
rect 1082 860 1096 892
rect 1128 860 1150 892
rect 1082 834 1150 860
rect 1176 892 1264 906
rect 1176 860 1204 892
rect 1236 860 1264 892
rect 1176 834 1264 860
rect 768 756 836 792
rect 768 724 790 756
rect 822 724 836 756
rect 768 690 836 724
rect 1190 824 1264 834
rect 1190 792 1204 824
rect 1236 792 1264 824
rect 1190 766 1264 792
rect 1290 892 1358 906
rect 1290 860 1312 892
rect 1344 860 1358 892
rect 1290 824 1358 860
rect 1290 792 1312 824
rect 1344 792 1358 824
rect 1400 892 1468 906
rect 1400 860 1414 892
rect 1446 860 1468 892
rect 1400 810 1468 860
rect 1494 892 1562 906
rect 1494 860 1516 892
rect 1548 860 1562 892
rect 1494 810 1562 860
rect 1604 892 1672 906
rect 1604 860 1618 892
rect 1650 860 1672 892
rect 1604 824 1672 860
rect 1290 766 1358 792
rect 1604 792 1618 824
rect 1650 792 1672 824
rect 1604 756 1672 792
rect 1604 724 1618 756
rect 1650 724 1672 756
rect 1604 690 1672 724
rect 1698 892 1774 906
rect 1698 860 1720 892
rect 1752 860 1774 892
rect 1698 824 1774 860
rect 1698 792 1720 824
rect 1752 792 1774 824
rect 1698 756 1774 792
rect 1698 724 1720 756
rect 1752 724 1774 756
rect 1698 690 1774 724
rect 1800 892 1868 906
rect 1800 860 1822 892
rect 1854 860 1868 892
rect 1800 824 1868 860
rect 1800 792 1822 824
rect 1854 792 1868 824
rect 1800 756 1868 792
rect 1800 724 1822 756
rect 1854 724 1868 756
rect 1800 690 1868 724
rect 1910 892 1978 906
rect 1910 860 1924 892
rect 1956 860 1978 892
rect 1910 824 1978 860
rect 1910 792 1924 824
rect 1956 792 1978 824
rect 1910 756 1978 792
rect 1910 724 1924 756
rect 1956 724 1978 756
rect 1910 690 1978 724
rect 2004 892 2080 906
rect 2004 860 2026 892
rect 2058 860 2080 892
rect 2004 824 2080 860
rect 2004 792 2026 824
rect 2058 792 2080 824
rect 2004 756 2080 792
rect 2004 724 2026 756
rect 2058 724 2080 756
rect 2004 690 2080 724
rect 2106 892 2174 906
rect 2106 860 2128 892
rect 2160 860 2174 892
rect 2106 824 2174 860
rect 2106 792 2128 824
rect 2160 792 2174 824
rect 2106 756 2174 792
rect 2106 724 2128 756
rect 2160 724 2174 756
rect 2106 690 2174 724
rect 2216 892 2284 906
rect 2216 860 2230 892
rect 2262 860 2284 892
rect 2216 824 2284 860
rect 2216 792 2230 824
rect 2262 792 2284 824
rect 2216 756 2284 792
rect 2216 724 2230 756
rect 2262 724 2284 756
rect 2216 690 2284 724
rect 2310 892 2378 906
rect 2310 860 2332 892
rect 2364 860 2378 892
rect 2310 824 2378 860
rect 2310 792 2332 824
rect 2364 792 2378 824
rect 2310 756 2378 792
rect 2310 724 2332 756
rect 2364 724 2378 756
rect 2310 690 2378 724
<< ndiffc >>
rect 106 184 138 216
rect 106 116 138 148
rect 208 184 240 216
rect 892 184 924 216
rect 208 116 240 148
rect 310 116 342 148
rect 412 116 444 148
rect 514 116 546 148
rect 790 116 822 148
rect 892 116 924 148
rect 994 184 1026 216
rect 994 116 1026 148
rect 1096 184 1128 216
rect 1096 116 1128 148
rect 1204 184 1236 216
rect 1414 184 1446 216
rect 1204 116 1236 148
rect 1312 116 1344 148
rect 1414 116 1446 148
rect 1516 184 1548 216
rect 1516 116 1548 148
rect 1618 184 1650 216
rect 1618 116 1650 148
rect 1720 184 1752 216
rect 1720 116 1752 148
rect 1822 184 1854 216
rect 2230 184 2262 216
rect 1822 116 1854 148
rect 1924 116 1956 148
rect 2026 116 2058 148
rect 2230 116 2262 148
rect 2332 184 2364 216
rect 2332 116 2364 148
<< pdiffc >>
rect 106 860 138 892
rect 106 792 138 824
rect 106 724 138 756
rect 208 860 240 892
rect 208 792 240 824
rect 310 860 342 892
rect 412 860 444 892
rect 514 860 546 892
rect 208 724 240 756
rect 514 792 546 824
rect 514 724 546 756
rect 790 860 822 892
rect 790 792 822 824
rect 892 860 924 892
rect 994 860 1026 892
rect 1096 860 1128 892
rect 1204 860 1236 892
rect 790 724 822 756
rect 1204 792 1236 824
rect 1312 860 1344 892
rect 1312 792 1344 824
rect 1414 860 1446 892
rect 1516 860 1548 892
rect 1618 860 1650 892
rect 1618 792 1650 824
rect 1618 724 1650 756
rect 1720 860 1752 892
rect 1720 792 1752 824
rect 1720 724 1752 756
rect 1822 860 1854 892
rect 1822 792 1854 824
rect 1822 724 1854 756
rect 1924 860 1956 892
rect 1924 792 1956 824
rect 1924 724 1956 756
rect 2026 860 2058 892
rect 2026 792 2058 824
rect 2026 724 2058 756
rect 2128 860 2160 892
rect 2128 792 2160 824
rect 2128 724 2160 756
rect 2230 860 2262 892
rect 2230 792 2262 824
rect 2230 724 2262 756
rect 2332 860 2364 892
rect 2332 792 2364 824
rect 2332 724 2364 756
<< psubdiff >>
rect 0 410 2496 424
rect 0 378 644 410
rect 676 378 1622 410
rect 1654 378 2414 410
rect 2446 378 2496 410
rect 0 364 2496 378
rect 0 36 50 364
rect 2446 36 2496 364
rect 0 16 2496 36
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2496 16
rect 0 -36 2496 -16
<< nsubdiff >>
rect 0 1024 2496 1044
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 896 1024
rect 928 992 992 1024
rect 1024 992 1088 1024
rect 1120 992 1184 1024
rect 1216 992 1280 1024
rect 1312 992 1376 1024
rect 1408 992 1472 1024
rect 1504 992 1568 1024
rect 1600 992 1664 1024
rect 1696 992 1760 1024
rect 1792 992 1856 1024
rect 1888 992 1952 1024
rect 1984 992 2048 1024
rect 2080 992 2144 1024
rect 2176 992 2240 1024
rect 2272 992 2336 1024
rect 2368 992 2432 1024
rect 2464 992 2496 1024
rect 0 972 2496 992
rect 0 588 30 972
rect 2466 588 2496 972
rect 0 574 2496 588
rect 0 542 644 574
rect 676 542 1622 574
rect 1654 542 2414 574
rect 2446 542 2496 574
rect 0 528 2496 542
<< psubdiffcont >>
rect 644 378 676 410
rect 1622 378 1654 410
rect 2414 378 2446 410
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
<< nsubdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
rect 320 992 352 1024
rect 416 992 448 1024
rect 512 992 544 1024
rect 608 992 640 1024
rect 704 992 736 1024
rect 800 992 832 1024
rect 896 992 928 1024
rect 992 992 1024 1024
rect 1088 992 1120 1024
rect 1184 992 1216 1024
rect 1280 992 1312 1024
rect 1376 992 1408 1024
rect 1472 992 1504 1024
rect 1568 992 1600 1024
rect 1664 992 1696 1024
rect 1760 992 1792 1024
rect 1856 992 1888 1024
rect 1952 992 1984 1024
rect 2048 992 2080 1024
rect 2144 992 2176 1024
rect 2240 992 2272 1024
rect 2336 992 2368 1024
rect 2432 992 2464 1024
rect 644 542 676 574
rect 1622 542 1654 574
rect 2414 542 2446 574
<< poly >>
rect 160 906 186 942
rect 364 906 390 942
rect 568 906 768 942
rect 946 906 972 942
rect 1150 906 1176 942
rect 1264 906 1290 942
rect 1468 906 1494 942
rect 1672 906 1698 942
rect 1774 906 1800 942
rect 1978 906 2004 942
rect 2080 906 2106 942
rect 2284 906 2310 942
rect 160 662 186 690
rect 364 662 390 816
rect 568 662 768 690
rect 946 662 972 816
rect 1150 662 1176 834
rect 66 648 186 662
rect 66 616 80 648
rect 112 616 186 648
rect 66 602 186 616
rect 296 648 390 662
rect 296 616 310 648
rect 342 616 390 648
rect 296 602 390 616
rect 500 648 768 662
rect 500 616 514 648
rect 546 616 768 648
rect 500 602 768 616
rect 878 648 972 662
rect 878 616 892 648
rect 924 616 972 648
rect 878 602 972 616
rect 1082 648 1176 662
rect 1082 616 1096 648
rect 1128 616 1176 648
rect 1082 602 1176 616
rect 1264 662 1290 766
rect 1468 662 1494 810
rect 1672 662 1698 690
rect 1774 662 1800 690
rect 1978 662 2004 690
rect 2080 662 2106 690
rect 2284 662 2310 690
rect 1264 648 1358 662
rect 1264 616 1312 648
rect 1344 616 1358 648
rect 1264 602 1358 616
rect 1400 648 1494 662
rect 1400 616 1414 648
rect 1446 616 1494 648
rect 1400 602 1494 616
rect 1530 648 1800 662
rect 1530 616 1544 648
rect 1576 616 1800 648
rect 1530 602 1800 616
rect 1910 648 2106 662
rect 1910 616 1924 648
rect 1956 616 2106 648
rect 1910 602 2106 616
rect 2216 648 2310 662
rect 2216 616 2230 648
rect 2262 616 2310 648
rect 2216 602 2310 616
rect 66 322 186 336
rect 66 290 80 322
rect 112 290 186 322
rect 66 276 186 290
rect 296 322 390 336
rect 296 290 310 322
rect 342 290 390 322
rect 296 276 390 290
rect 500 322 768 336
rect 500 290 514 322
rect 546 290 768 322
rect 500 276 768 290
rect 878 322 972 336
rect 878 290 892 322
rect 924 290 972 322
rect 878 276 972 290
rect 1082 322 1176 336
rect 1082 290 1096 322
rect 1128 290 1176 322
rect 1082 276 1176 290
rect 160 262 186 276
rect 364 162 390 276
rect 568 162 768 276
rect 946 262 972 276
rect 1150 262 1176 276
rect 1264 322 1358 336
rect 1264 290 1312 322
rect 1344 290 1358 322
rect 1264 276 1358 290
rect 1400 322 1494 336
rect 1400 290 1414 322
rect 1446 290 1494 322
rect 1400 276 1494 290
rect 1530 322 1800 336
rect 1530 290 1544 322
rect 1576 290 1800 322
rect 1530 276 1800 290
rect 1910 322 2106 336
rect 1910 290 1924 322
rect 1956 290 2106 322
rect 1910 276 2106 290
rect 2216 322 2310 336
rect 2216 290 2230 322
rect 2262 290 2310 322
rect 2216 276 2310 290
rect 1264 162 1290 276
rect 1468 262 1494 276
rect 1672 256 1698 276
rect 1774 256 1800 276
rect 1978 162 2004 276
rect 2284 262 2310 276
rect 160 66 186 102
rect 364 66 390 102
rect 568 66 768 102
rect 946 66 972 102
rect 1150 66 1176 102
rect 1264 66 1290 102
rect 1468 66 1494 102
rect 1672 66 1698 102
rect 1774 66 1800 102
rect 1978 66 2004 102
rect 2284 66 2310 102
<< polycont >>
rect 80 616 112 648
rect 310 616 342 648
rect 514 616 546 648
rect 892 616 924 648
rect 1096 616 1128 648
rect 1312 616 1344 648
rect 1414 616 1446 648
rect 1544 616 1576 648
rect 1924 616 1956 648
rect 2230 616 2262 648
rect 80 290 112 322
rect 310 290 342 322
rect 514 290 546 322
rect 892 290 924 322
rect 1096 290 1128 322
rect 1312 290 1344 322
rect 1414 290 1446 322
rect 1544 290 1576 322
rect 1924 290 1956 322
rect 2230 290 2262 322
<< metal1 >>
rect 0 1024 2496 1056
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 896 1024
rect 928 992 992 1024
rect 1024 992 1088 1024
rect 1120 992 1184 1024
rect 1216 992 1280 1024
rect 1312 992 1376 1024
rect 1408 992 1472 1024
rect 1504 992 1568 1024
rect 1600 992 1664 1024
rect 1696 992 1760 1024
rect 1792 992 1856 1024
rect 1888 992 1952 1024
rect 1984 992 2048 1024
rect 2080 992 2144 1024
rect 2176 992 2240 1024
rect 2272 992 2336 1024
rect 2368 992 2432 1024
rect 2464 992 2496 1024
rect 0 960 2496 992
rect 106 892 138 960
rect 106 824 138 860
rect 106 756 138 792
rect 106 714 138 724
rect 208 892 240 902
rect 208 824 240 860
rect 310 892 342 960
rect 310 850 342 860
rect 412 892 444 902
rect 208 756 240 792
rect 208 658 240 724
rect 412 658 444 860
rect 514 892 546 960
rect 514 824 546 860
rect 785 896 827 905
rect 785 856 786 896
rect 826 856 827 896
rect 785 847 827 856
rect 892 892 924 960
rect 892 850 924 860
rect 994 892 1026 902
rect 514 756 546 792
rect 514 714 546 724
rect 790 824 822 847
rect 994 823 1026 860
rect 1096 892 1128 902
rect 1096 823 1128 860
rect 1204 892 1236 902
rect 1204 824 1236 860
rect 1307 896 1349 905
rect 1307 856 1308 896
rect 1348 856 1349 896
rect 1307 847 1349 856
rect 1414 892 1446 960
rect 1414 850 1446 860
rect 1516 892 1548 902
rect 790 756 822 792
rect 989 814 1031 823
rect 989 774 990 814
rect 1030 774 1031 814
rect 989 765 1031 774
rect 1091 814 1133 823
rect 1091 774 1092 814
rect 1132 774 1133 814
rect 1091 765 1133 774
rect 790 658 822 724
rect 80 648 112 658
rect 80 505 112 616
rect 208 648 342 658
rect 208 616 310 648
rect 208 606 342 616
rect 412 648 546 658
rect 412 616 514 648
rect 412 606 546 616
rect 790 648 924 658
rect 790 616 892 648
rect 790 606 924 616
rect 70 496 122 505
rect 70 456 76 496
rect 116 456 122 496
rect 70 447 122 456
rect 80 322 112 447
rect 208 419 240 606
rect 203 410 245 419
rect 203 370 204 410
rect 244 370 245 410
rect 203 332 245 370
rect 412 332 444 606
rect 630 574 690 588
rect 630 542 644 574
rect 676 542 690 574
rect 630 528 690 542
rect 630 410 690 424
rect 630 378 644 410
rect 676 378 690 410
rect 630 364 690 378
rect 790 332 822 606
rect 203 322 342 332
rect 203 320 310 322
rect 80 280 112 290
rect 208 290 310 320
rect 208 280 342 290
rect 412 322 546 332
rect 412 290 514 322
rect 412 280 546 290
rect 790 322 924 332
rect 790 290 892 322
rect 790 280 924 290
rect 106 216 138 226
rect 106 148 138 184
rect 106 48 138 116
rect 208 216 240 280
rect 208 148 240 184
rect 208 106 240 116
rect 310 148 342 158
rect 310 48 342 116
rect 412 148 444 280
rect 790 161 822 280
rect 994 243 1026 765
rect 1096 648 1128 658
rect 1096 505 1128 616
rect 1204 505 1236 792
rect 1312 824 1344 847
rect 1312 782 1344 792
rect 1516 658 1548 860
rect 1613 896 1655 905
rect 1613 856 1614 896
rect 1654 856 1655 896
rect 1613 847 1655 856
rect 1720 892 1752 902
rect 1618 824 1650 847
rect 1618 756 1650 792
rect 1618 714 1650 724
rect 1720 824 1752 860
rect 1817 896 1859 905
rect 1817 856 1818 896
rect 1858 856 1859 896
rect 1817 847 1859 856
rect 1924 892 1956 960
rect 1720 756 1752 792
rect 1312 648 1344 658
rect 1091 496 1133 505
rect 1091 456 1092 496
rect 1132 456 1133 496
rect 1091 447 1133 456
rect 1199 496 1241 505
rect 1199 456 1200 496
rect 1240 456 1241 496
rect 1199 447 1241 456
rect 1096 322 1128 447
rect 1096 280 1128 290
rect 989 234 1031 243
rect 892 216 924 226
rect 989 194 990 234
rect 1030 194 1031 234
rect 989 185 994 194
rect 412 106 444 116
rect 514 148 546 158
rect 514 48 546 116
rect 785 152 827 161
rect 785 112 786 152
rect 826 112 827 152
rect 785 103 827 112
rect 892 148 924 184
rect 892 48 924 116
rect 1026 185 1031 194
rect 1096 216 1128 226
rect 994 148 1026 184
rect 1096 161 1128 184
rect 1204 216 1236 447
rect 1312 419 1344 616
rect 1414 648 1446 658
rect 1414 505 1446 616
rect 1516 648 1576 658
rect 1516 616 1544 648
rect 1516 606 1576 616
rect 1409 496 1451 505
rect 1409 456 1410 496
rect 1450 456 1451 496
rect 1409 447 1451 456
rect 1307 410 1349 419
rect 1307 370 1308 410
rect 1348 370 1349 410
rect 1307 361 1349 370
rect 1312 322 1344 361
rect 1312 280 1344 290
rect 1414 322 1446 447
rect 1414 280 1446 290
rect 1516 332 1548 606
rect 1608 574 1668 588
rect 1608 542 1622 574
rect 1654 542 1668 574
rect 1608 528 1668 542
rect 1608 410 1668 424
rect 1720 419 1752 724
rect 1822 824 1854 847
rect 1822 756 1854 792
rect 1822 505 1854 724
rect 1924 824 1956 860
rect 1924 756 1956 792
rect 1924 714 1956 724
rect 2026 892 2058 902
rect 2026 824 2058 860
rect 2026 756 2058 792
rect 2026 658 2058 724
rect 2128 892 2160 960
rect 2128 824 2160 860
rect 2128 756 2160 792
rect 2128 714 2160 724
rect 2230 892 2262 960
rect 2230 824 2262 860
rect 2230 756 2262 792
rect 2230 714 2262 724
rect 2332 892 2364 902
rect 2332 824 2364 860
rect 2332 756 2364 792
rect 1798 447 1854 505
rect 1924 648 1956 658
rect 1924 419 1956 616
rect 2026 648 2262 658
rect 2026 616 2230 648
rect 2026 606 2262 616
rect 1608 378 1622 410
rect 1654 378 1668 410
rect 1608 364 1668 378
rect 1715 410 1757 419
rect 1715 370 1716 410
rect 1756 370 1757 410
rect 1715 361 1757 370
rect 1919 410 1961 419
rect 1919 370 1920 410
rect 1960 370 1961 410
rect 1919 361 1961 370
rect 1516 322 1576 332
rect 1516 290 1544 322
rect 1516 280 1576 290
rect 1307 234 1349 243
rect 1307 194 1308 234
rect 1348 194 1349 234
rect 1307 185 1349 194
rect 1414 216 1446 226
rect 994 106 1026 116
rect 1091 152 1133 161
rect 1091 112 1092 152
rect 1132 112 1133 152
rect 1091 103 1133 112
rect 1204 148 1236 184
rect 1204 106 1236 116
rect 1312 148 1344 185
rect 1312 106 1344 116
rect 1414 148 1446 184
rect 1414 48 1446 116
rect 1516 216 1548 280
rect 1516 148 1548 184
rect 1618 216 1650 226
rect 1618 161 1650 184
rect 1720 216 1752 361
rect 1924 322 1956 361
rect 1924 280 1956 290
rect 2026 332 2058 606
rect 2332 505 2364 724
rect 2400 574 2460 588
rect 2400 542 2414 574
rect 2446 542 2460 574
rect 2400 528 2460 542
rect 2278 447 2364 505
rect 2026 322 2262 332
rect 2026 290 2230 322
rect 2026 280 2262 290
rect 1516 106 1548 116
rect 1613 152 1655 161
rect 1613 112 1614 152
rect 1654 112 1655 152
rect 1613 103 1655 112
rect 1720 148 1752 184
rect 1822 216 1854 226
rect 1822 161 1854 184
rect 1720 106 1752 116
rect 1817 152 1859 161
rect 1817 112 1818 152
rect 1858 112 1859 152
rect 1817 103 1859 112
rect 1924 148 1956 158
rect 1924 48 1956 116
rect 2026 148 2058 280
rect 2026 106 2058 116
rect 2230 216 2262 226
rect 2230 148 2262 184
rect 2332 216 2364 447
rect 2400 410 2460 424
rect 2400 378 2414 410
rect 2446 378 2460 410
rect 2400 364 2460 378
rect 2332 161 2364 184
rect 2230 48 2262 116
rect 2327 152 2369 161
rect 2327 112 2328 152
rect 2368 112 2369 152
rect 2327 103 2369 112
rect 0 16 2496 48
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2496 16
rect 0 -48 2496 -16
<< via1 >>
rect 786 892 826 896
rect 786 860 790 892
rect 790 860 822 892
rect 822 860 826 892
rect 786 856 826 860
rect 1308 892 1348 896
rect 1308 860 1312 892
rect 1312 860 1344 892
rect 1344 860 1348 892
rect 1308 856 1348 860
rect 990 774 1030 814
rect 1092 774 1132 814
rect 76 456 116 496
rect 204 370 244 410
rect 1614 892 1654 896
rect 1614 860 1618 892
rect 1618 860 1650 892
rect 1650 860 1654 892
rect 1614 856 1654 860
rect 1818 892 1858 896
rect 1818 860 1822 892
rect 1822 860 1854 892
rect 1854 860 1858 892
rect 1818 856 1858 860
rect 1092 456 1132 496
rect 1200 456 1240 496
rect 990 216 1030 234
rect 990 194 994 216
rect 994 194 1026 216
rect 1026 194 1030 216
rect 786 148 826 152
rect 786 116 790 148
rect 790 116 822 148
rect 822 116 826 148
rect 786 112 826 116
rect 1410 456 1450 496
rect 1308 370 1348 410
rect 1716 370 1756 410
rect 1920 370 1960 410
rect 1308 194 1348 234
rect 1092 148 1132 152
rect 1092 116 1096 148
rect 1096 116 1128 148
rect 1128 116 1132 148
rect 1092 112 1132 116
rect 1614 148 1654 152
rect 1614 116 1618 148
rect 1618 116 1650 148
rect 1650 116 1654 148
rect 1614 112 1654 116
rect 1818 148 1858 152
rect 1818 116 1822 148
rect 1822 116 1854 148
rect 1854 116 1858 148
rect 1818 112 1858 116
rect 2328 148 2368 152
rect 2328 116 2332 148
rect 2332 116 2364 148
rect 2364 116 2368 148
rect 2328 112 2368 116
<< metal2 >>
rect 777 856 786 896
rect 826 856 1308 896
rect 1348 856 1357 896
rect 1605 856 1614 896
rect 1654 856 1818 896
rect 1858 856 1867 896
rect 981 774 990 814
rect 1030 774 1092 814
rect 1132 774 1141 814
rect 67 456 76 496
rect 116 456 1092 496
rect 1132 456 1141 496
rect 1191 456 1200 496
rect 1240 456 1410 496
rect 1450 456 1459 496
rect 195 370 204 410
rect 244 370 1308 410
rect 1348 370 1357 410
rect 1707 370 1716 410
rect 1756 370 1920 410
rect 1960 370 1969 410
rect 981 194 990 234
rect 1030 194 1308 234
rect 1348 194 1357 234
rect 777 112 786 152
rect 826 112 1092 152
rect 1132 112 1141 152
rect 1605 112 1614 152
rect 1654 112 1818 152
rect 1858 112 2328 152
rect 2368 112 2377 152
<< labels >>
flabel via1 224 390 224 390 0 FreeSans 160 0 0 0 n1
flabel metal1 428 476 428 476 0 FreeSans 160 0 0 0 n2
flabel metal1 806 476 806 476 0 FreeSans 160 0 0 0 n3
flabel metal1 1010 476 1010 476 0 FreeSans 160 0 0 0 n4
flabel via1 1220 476 1220 476 0 FreeSans 160 0 0 0 p
flabel metal1 1532 476 1532 476 0 FreeSans 160 0 0 0 pb
flabel metal1 1736 476 1736 476 0 FreeSans 160 0 0 0 b
flabel metal1 2042 476 2042 476 0 FreeSans 160 0 0 0 c
flabel metal1 1798 447 1854 505 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel metal1 70 447 122 505 0 FreeSans 160 0 0 0 CK
port 2 nsew signal input
flabel metal1 2278 447 2364 505 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 960 2496 1056 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -48 2496 48 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2496 1008
string LEFclass CORE
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

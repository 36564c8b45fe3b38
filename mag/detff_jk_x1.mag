magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -22000 -22000 22000 22000
<< nwell >>
rect -48 480 2640 1092
<< nmos >>
rect 160 102 186 262
rect 364 102 390 162
rect 568 102 728 162
rect 906 102 932 262
rect 1110 102 1136 262
rect 1224 102 1250 162
rect 1456 102 1482 262
rect 1570 102 1596 202
rect 1876 102 1902 262
rect 2080 102 2106 202
rect 2284 102 2310 162
rect 2398 102 2424 262
<< pmos >>
rect 160 690 186 906
rect 364 816 390 906
rect 568 690 728 906
rect 906 816 932 906
rect 1110 842 1136 906
rect 1224 766 1250 906
rect 1456 810 1482 906
rect 1570 746 1596 906
rect 1774 756 1800 906
rect 1876 756 1902 906
rect 2080 766 2106 906
rect 2284 846 2310 906
rect 2398 690 2424 906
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
rect 838 216 906 262
rect 838 184 852 216
rect 884 184 906 216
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
rect 728 148 796 162
rect 728 116 750 148
rect 782 116 796 148
rect 728 102 796 116
rect 838 148 906 184
rect 838 116 852 148
rect 884 116 906 148
rect 838 102 906 116
rect 932 216 1000 262
rect 932 184 954 216
rect 986 184 1000 216
rect 932 148 1000 184
rect 932 116 954 148
rect 986 116 1000 148
rect 932 102 1000 116
rect 1042 216 1110 262
rect 1042 184 1056 216
rect 1088 184 1110 216
rect 1042 148 1110 184
rect 1042 116 1056 148
rect 1088 116 1110 148
rect 1042 102 1110 116
rect 1136 216 1210 262
rect 1136 184 1164 216
rect 1196 184 1210 216
rect 1136 162 1210 184
rect 1388 216 1456 262
rect 1388 184 1402 216
rect 1434 184 1456 216
rect 1136 148 1224 162
rect 1136 116 1164 148
rect 1196 116 1224 148
rect 1136 102 1224 116
rect 1250 148 1318 162
rect 1250 116 1272 148
rect 1304 116 1318 148
rect 1250 102 1318 116
rect 1388 148 1456 184
rect 1388 116 1402 148
rect 1434 116 1456 148
rect 1388 102 1456 116
rect 1482 216 1556 262
rect 1482 184 1510 216
rect 1542 202 1556 216
rect 1808 216 1876 262
rect 1542 184 1570 202
rect 1482 148 1570 184
rect 1482 116 1510 148
rect 1542 116 1570 148
rect 1482 102 1570 116
rect 1596 148 1664 202
rect 1596 116 1618 148
rect 1650 116 1664 148
rect 1596 102 1664 116
rect 1808 184 1822 216
rect 1854 184 1876 216
rect 1808 148 1876 184
rect 1808 116 1822 148
rect 1854 116 1876 148
rect 1808 102 1876 116
rect 1902 216 1970 262
rect 1902 184 1924 216
rect 1956 184 1970 216
rect 1902 148 1970 184
rect 1902 116 1924 148
rect 1956 116 1970 148
rect 1902 102 1970 116
rect 2012 148 2080 202
rect 2012 116 2026 148
rect 2058 116 2080 148
rect 2012 102 2080 116
rect 2106 148 2174 202
rect 2324 216 2398 262
rect 2324 184 2338 216
rect 2370 184 2398 216
rect 2324 162 2398 184
rect 2106 116 2128 148
rect 2160 116 2174 148
rect 2106 102 2174 116
rect 2216 148 2284 162
rect 2216 116 2230 148
rect 2262 116 2284 148
rect 2216 102 2284 116
rect 2310 148 2398 162
rect 2310 116 2338 148
rect 2370 116 2398 148
rect 2310 102 2398 116
rect 2424 216 2492 262
rect 2424 184 2446 216
rect 2478 184 2492 216
rect 2424 148 2492 184
rect 2424 116 2446 148
rect 2478 116 2492 148
rect 2424 102 2492 116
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
rect 728 892 796 906
rect 728 860 750 892
rect 782 860 796 892
rect 728 824 796 860
rect 728 792 750 824
rect 782 792 796 824
rect 838 892 906 906
rect 838 860 852 892
rect 884 860 906 892
rect 838 816 906 860
rect 932 892 1000 906
rect 932 860 954 892
rect 986 860 1000 892
rect 932 816 1000 860
rect 1042 892 1110 906
rect 1042 860 1056 892
rect 1088 860 1110 892
rect 1042 842 1110 860
rect 1136 892 1224 906
rect 1136 860 1164 892
rect 1196 860 1224 892
rect 1136 842 1224 860
rect 728 756 796 792
rect 728 724 750 756
rect 782 724 796 756
rect 728 690 796 724
rect 1150 824 1224 842
rect 1150 792 1164 824
rect 1196 792 1224 824
rect 1150 766 1224 792
rect 1250 892 1318 906
rect 1250 860 1272 892
rect 1304 860 1318 892
rect 1250 824 1318 860
rect 1250 792 1272 824
rect 1304 792 1318 824
rect 1388 892 1456 906
rect 1388 860 1402 892
rect 1434 860 1456 892
rect 1388 810 1456 860
rect 1482 892 1570 906
rect 1482 860 1510 892
rect 1542 860 1570 892
rect 1482 824 1570 860
rect 1482 810 1510 824
rect 1250 766 1318 792
rect 1496 792 1510 810
rect 1542 792 1570 824
rect 1496 746 1570 792
rect 1596 892 1664 906
rect 1596 860 1618 892
rect 1650 860 1664 892
rect 1596 824 1664 860
rect 1596 792 1618 824
rect 1650 792 1664 824
rect 1596 746 1664 792
rect 1706 892 1774 906
rect 1706 860 1720 892
rect 1752 860 1774 892
rect 1706 824 1774 860
rect 1706 792 1720 824
rect 1752 792 1774 824
rect 1706 756 1774 792
rect 1800 892 1876 906
rect 1800 860 1822 892
rect 1854 860 1876 892
rect 1800 824 1876 860
rect 1800 792 1822 824
rect 1854 792 1876 824
rect 1800 756 1876 792
rect 1902 892 1970 906
rect 1902 860 1924 892
rect 1956 860 1970 892
rect 1902 824 1970 860
rect 1902 792 1924 824
rect 1956 792 1970 824
rect 1902 756 1970 792
rect 2012 892 2080 906
rect 2012 860 2026 892
rect 2058 860 2080 892
rect 2012 824 2080 860
rect 2012 792 2026 824
rect 2058 792 2080 824
rect 2012 766 2080 792
rect 2106 892 2174 906
rect 2106 860 2128 892
rect 2160 860 2174 892
rect 2106 824 2174 860
rect 2216 892 2284 906
rect 2216 860 2230 892
rect 2262 860 2284 892
rect 2216 846 2284 860
rect 2310 892 2398 906
rect 2310 860 2338 892
rect 2370 860 2398 892
rect 2310 846 2398 860
rect 2106 792 2128 824
rect 2160 792 2174 824
rect 2106 766 2174 792
rect 2324 824 2398 846
rect 2324 792 2338 824
rect 2370 792 2398 824
rect 2324 756 2398 792
rect 2324 724 2338 756
rect 2370 724 2398 756
rect 2324 690 2398 724
rect 2424 892 2492 906
rect 2424 860 2446 892
rect 2478 860 2492 892
rect 2424 824 2492 860
rect 2424 792 2446 824
rect 2478 792 2492 824
rect 2424 756 2492 792
rect 2424 724 2446 756
rect 2478 724 2492 756
rect 2424 690 2492 724
<< ndiffc >>
rect 106 184 138 216
rect 106 116 138 148
rect 208 184 240 216
rect 852 184 884 216
rect 208 116 240 148
rect 310 116 342 148
rect 412 116 444 148
rect 514 116 546 148
rect 750 116 782 148
rect 852 116 884 148
rect 954 184 986 216
rect 954 116 986 148
rect 1056 184 1088 216
rect 1056 116 1088 148
rect 1164 184 1196 216
rect 1402 184 1434 216
rect 1164 116 1196 148
rect 1272 116 1304 148
rect 1402 116 1434 148
rect 1510 184 1542 216
rect 1510 116 1542 148
rect 1618 116 1650 148
rect 1822 184 1854 216
rect 1822 116 1854 148
rect 1924 184 1956 216
rect 1924 116 1956 148
rect 2026 116 2058 148
rect 2338 184 2370 216
rect 2128 116 2160 148
rect 2230 116 2262 148
rect 2338 116 2370 148
rect 2446 184 2478 216
rect 2446 116 2478 148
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
rect 750 860 782 892
rect 750 792 782 824
rect 852 860 884 892
rect 954 860 986 892
rect 1056 860 1088 892
rect 1164 860 1196 892
rect 750 724 782 756
rect 1164 792 1196 824
rect 1272 860 1304 892
rect 1272 792 1304 824
rect 1402 860 1434 892
rect 1510 860 1542 892
rect 1510 792 1542 824
rect 1618 860 1650 892
rect 1618 792 1650 824
rect 1720 860 1752 892
rect 1720 792 1752 824
rect 1822 860 1854 892
rect 1822 792 1854 824
rect 1924 860 1956 892
rect 1924 792 1956 824
rect 2026 860 2058 892
rect 2026 792 2058 824
rect 2128 860 2160 892
rect 2230 860 2262 892
rect 2338 860 2370 892
rect 2128 792 2160 824
rect 2338 792 2370 824
rect 2338 724 2370 756
rect 2446 860 2478 892
rect 2446 792 2478 824
rect 2446 724 2478 756
<< psubdiff >>
rect 0 410 2592 424
rect 0 378 664 410
rect 696 378 2233 410
rect 2265 378 2592 410
rect 0 364 2592 378
rect 0 36 50 364
rect 2542 36 2592 364
rect 0 16 2592 36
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
rect 2464 -16 2528 16
rect 2560 -16 2592 16
rect 0 -36 2592 -16
<< nsubdiff >>
rect 0 1024 2592 1044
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
rect 2464 992 2528 1024
rect 2560 992 2592 1024
rect 0 972 2592 992
rect 0 588 30 972
rect 2562 588 2592 972
rect 0 574 2592 588
rect 0 542 664 574
rect 696 542 1708 574
rect 1740 542 2592 574
rect 0 528 2592 542
<< psubdiffcont >>
rect 664 378 696 410
rect 2233 378 2265 410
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
rect 2528 -16 2560 16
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
rect 2528 992 2560 1024
rect 664 542 696 574
rect 1708 542 1740 574
<< poly >>
rect 160 906 186 942
rect 364 906 390 942
rect 568 906 728 942
rect 906 906 932 942
rect 1110 906 1136 942
rect 1224 906 1250 942
rect 1456 906 1482 942
rect 1570 906 1596 942
rect 1774 906 1800 942
rect 1876 906 1902 942
rect 2080 906 2106 942
rect 2284 906 2310 942
rect 2398 906 2424 942
rect 160 662 186 690
rect 364 662 390 816
rect 568 662 728 690
rect 906 662 932 816
rect 1110 662 1136 842
rect 66 648 186 662
rect 66 616 80 648
rect 112 616 186 648
rect 66 602 186 616
rect 296 648 390 662
rect 296 616 310 648
rect 342 616 390 648
rect 296 602 390 616
rect 500 648 728 662
rect 500 616 514 648
rect 546 616 728 648
rect 500 602 728 616
rect 838 648 932 662
rect 838 616 852 648
rect 884 616 932 648
rect 838 602 932 616
rect 1042 648 1136 662
rect 1042 616 1056 648
rect 1088 616 1136 648
rect 1042 602 1136 616
rect 1224 662 1250 766
rect 1456 662 1482 810
rect 1570 662 1596 746
rect 1774 662 1800 756
rect 1876 662 1902 756
rect 2080 662 2106 766
rect 1224 648 1284 662
rect 1224 616 1238 648
rect 1270 616 1284 648
rect 1224 602 1284 616
rect 1320 648 1482 662
rect 1320 616 1334 648
rect 1366 616 1482 648
rect 1320 602 1482 616
rect 1536 648 1902 662
rect 1536 616 1550 648
rect 1582 616 1902 648
rect 1536 602 1902 616
rect 2012 648 2106 662
rect 2012 616 2026 648
rect 2058 616 2106 648
rect 2012 602 2106 616
rect 2284 662 2310 846
rect 2398 662 2424 690
rect 2284 648 2424 662
rect 2284 616 2338 648
rect 2370 616 2424 648
rect 2284 602 2424 616
rect 66 322 186 336
rect 66 290 80 322
rect 112 290 186 322
rect 66 276 186 290
rect 296 322 390 336
rect 296 290 310 322
rect 342 290 390 322
rect 296 276 390 290
rect 500 322 728 336
rect 500 290 514 322
rect 546 290 728 322
rect 500 276 728 290
rect 838 322 932 336
rect 838 290 852 322
rect 884 290 932 322
rect 838 276 932 290
rect 1042 322 1136 336
rect 1042 290 1056 322
rect 1088 290 1136 322
rect 1042 276 1136 290
rect 160 262 186 276
rect 364 162 390 276
rect 568 162 728 276
rect 906 262 932 276
rect 1110 262 1136 276
rect 1224 322 1284 336
rect 1224 290 1238 322
rect 1270 290 1284 322
rect 1224 276 1284 290
rect 1320 322 1482 336
rect 1320 290 1334 322
rect 1366 290 1482 322
rect 1320 276 1482 290
rect 1536 322 1596 336
rect 1536 290 1550 322
rect 1582 290 1596 322
rect 1536 276 1596 290
rect 1632 322 1902 336
rect 1632 290 1646 322
rect 1678 290 1902 322
rect 1632 276 1902 290
rect 2012 322 2106 336
rect 2012 290 2026 322
rect 2058 290 2106 322
rect 2012 276 2106 290
rect 1224 162 1250 276
rect 1456 262 1482 276
rect 1570 202 1596 276
rect 1876 262 1902 276
rect 2080 202 2106 276
rect 2284 322 2424 336
rect 2284 290 2338 322
rect 2370 290 2424 322
rect 2284 276 2424 290
rect 2284 162 2310 276
rect 2398 262 2424 276
rect 160 66 186 102
rect 364 66 390 102
rect 568 66 728 102
rect 906 66 932 102
rect 1110 66 1136 102
rect 1224 66 1250 102
rect 1456 66 1482 102
rect 1570 66 1596 102
rect 1876 66 1902 102
rect 2080 66 2106 102
rect 2284 66 2310 102
rect 2398 66 2424 102
<< polycont >>
rect 80 616 112 648
rect 310 616 342 648
rect 514 616 546 648
rect 852 616 884 648
rect 1056 616 1088 648
rect 1238 616 1270 648
rect 1334 616 1366 648
rect 1550 616 1582 648
rect 2026 616 2058 648
rect 2338 616 2370 648
rect 80 290 112 322
rect 310 290 342 322
rect 514 290 546 322
rect 852 290 884 322
rect 1056 290 1088 322
rect 1238 290 1270 322
rect 1334 290 1366 322
rect 1550 290 1582 322
rect 1646 290 1678 322
rect 2026 290 2058 322
rect 2338 290 2370 322
<< metal1 >>
rect 0 1024 2592 1056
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
rect 2464 992 2528 1024
rect 2560 992 2592 1024
rect 0 960 2592 992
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
rect 745 896 787 905
rect 745 856 746 896
rect 786 856 787 896
rect 745 847 787 856
rect 852 892 884 960
rect 852 850 884 860
rect 954 892 986 902
rect 514 756 546 792
rect 514 714 546 724
rect 750 824 782 847
rect 954 823 986 860
rect 1056 892 1088 902
rect 1056 823 1088 860
rect 1164 892 1196 902
rect 1164 824 1196 860
rect 1267 896 1309 905
rect 1267 856 1268 896
rect 1308 856 1309 896
rect 1267 847 1309 856
rect 1402 892 1434 902
rect 750 756 782 792
rect 949 814 991 823
rect 949 774 950 814
rect 990 774 991 814
rect 949 765 991 774
rect 1051 814 1093 823
rect 1051 774 1052 814
rect 1092 774 1093 814
rect 1051 765 1093 774
rect 750 658 782 724
rect 80 648 112 658
rect 80 505 112 616
rect 208 648 342 658
rect 208 616 310 648
rect 208 606 342 616
rect 412 648 546 658
rect 412 616 514 648
rect 412 606 546 616
rect 750 648 884 658
rect 750 616 852 648
rect 750 606 884 616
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
rect 650 574 710 588
rect 650 542 664 574
rect 696 542 710 574
rect 650 528 710 542
rect 650 410 710 424
rect 650 378 664 410
rect 696 378 710 410
rect 650 364 710 378
rect 750 332 782 606
rect 203 322 342 332
rect 203 320 310 322
rect 80 280 112 290
rect 208 290 310 320
rect 208 280 342 290
rect 412 322 546 332
rect 412 290 514 322
rect 412 280 546 290
rect 750 322 884 332
rect 750 290 852 322
rect 750 280 884 290
rect 106 216 138 226
rect 106 148 138 184
rect 106 48 138 116
rect 208 216 240 280
rect 208 148 240 184
rect 208 106 240 116
rect 310 148 342 158
rect 310 48 342 116
rect 412 148 444 280
rect 750 161 782 280
rect 954 243 986 765
rect 1056 648 1088 658
rect 1056 505 1088 616
rect 1164 505 1196 792
rect 1272 824 1304 847
rect 1272 782 1304 792
rect 1402 658 1434 860
rect 1510 892 1542 960
rect 1510 824 1542 860
rect 1510 782 1542 792
rect 1618 892 1650 902
rect 1618 824 1650 860
rect 1715 896 1757 905
rect 1715 856 1716 896
rect 1756 856 1757 896
rect 1715 847 1757 856
rect 1822 892 1854 902
rect 1238 648 1270 658
rect 1051 496 1093 505
rect 1051 456 1052 496
rect 1092 456 1093 496
rect 1051 447 1093 456
rect 1159 496 1201 505
rect 1159 456 1160 496
rect 1200 456 1201 496
rect 1159 447 1201 456
rect 1056 322 1088 447
rect 1056 280 1088 290
rect 949 234 991 243
rect 852 216 884 226
rect 949 194 950 234
rect 990 194 991 234
rect 949 185 954 194
rect 412 106 444 116
rect 514 148 546 158
rect 514 48 546 116
rect 745 152 787 161
rect 745 112 746 152
rect 786 112 787 152
rect 745 103 787 112
rect 852 148 884 184
rect 852 48 884 116
rect 986 185 991 194
rect 1056 216 1088 226
rect 954 148 986 184
rect 1056 161 1088 184
rect 1164 216 1196 447
rect 1238 419 1270 616
rect 1334 648 1366 658
rect 1334 505 1366 616
rect 1324 496 1366 505
rect 1324 456 1325 496
rect 1365 456 1366 496
rect 1324 447 1366 456
rect 1233 410 1275 419
rect 1233 370 1234 410
rect 1274 370 1275 410
rect 1233 361 1275 370
rect 1238 322 1270 361
rect 1238 280 1270 290
rect 1334 322 1366 447
rect 1334 280 1366 290
rect 1402 648 1582 658
rect 1402 616 1550 648
rect 1402 606 1582 616
rect 1402 332 1434 606
rect 1618 332 1650 792
rect 1720 824 1752 847
rect 1720 782 1752 792
rect 1822 824 1854 860
rect 1919 896 1961 905
rect 1919 856 1920 896
rect 1960 856 1961 896
rect 1919 847 1961 856
rect 2026 892 2058 960
rect 1694 574 1754 588
rect 1694 542 1708 574
rect 1740 542 1754 574
rect 1694 528 1754 542
rect 1822 505 1854 792
rect 1798 447 1854 505
rect 1402 322 1582 332
rect 1402 290 1550 322
rect 1402 280 1582 290
rect 1618 322 1678 332
rect 1618 290 1646 322
rect 1618 280 1678 290
rect 1267 234 1309 243
rect 1267 194 1268 234
rect 1308 194 1309 234
rect 1267 185 1309 194
rect 1402 216 1434 280
rect 954 106 986 116
rect 1051 152 1093 161
rect 1051 112 1052 152
rect 1092 112 1093 152
rect 1051 103 1093 112
rect 1164 148 1196 184
rect 1164 106 1196 116
rect 1272 148 1304 185
rect 1272 106 1304 116
rect 1402 148 1434 184
rect 1402 106 1434 116
rect 1510 216 1542 226
rect 1510 148 1542 184
rect 1510 48 1542 116
rect 1618 148 1650 280
rect 1618 106 1650 116
rect 1822 216 1854 447
rect 1822 148 1854 184
rect 1924 824 1956 847
rect 1924 658 1956 792
rect 2026 824 2058 860
rect 2026 782 2058 792
rect 2128 892 2160 902
rect 2128 824 2160 860
rect 2225 896 2267 905
rect 2225 856 2226 896
rect 2266 856 2267 896
rect 2225 847 2267 856
rect 2338 892 2370 960
rect 2230 794 2262 847
rect 2338 824 2370 860
rect 2128 658 2160 792
rect 2338 756 2370 792
rect 2338 714 2370 724
rect 2446 892 2478 902
rect 2446 824 2478 860
rect 2446 756 2478 792
rect 1924 648 2058 658
rect 1924 616 2026 648
rect 1924 606 2058 616
rect 2128 648 2370 658
rect 2128 616 2338 648
rect 2128 606 2370 616
rect 1924 332 1956 606
rect 1924 322 2058 332
rect 1924 290 2026 322
rect 1924 280 2058 290
rect 1924 216 1956 280
rect 1924 161 1956 184
rect 1822 106 1854 116
rect 1919 152 1961 161
rect 1919 112 1920 152
rect 1960 112 1961 152
rect 1919 103 1961 112
rect 2026 148 2058 158
rect 2026 48 2058 116
rect 2128 148 2160 606
rect 2219 410 2279 424
rect 2219 378 2233 410
rect 2265 378 2279 410
rect 2219 364 2279 378
rect 2338 322 2370 606
rect 2338 280 2370 290
rect 2446 505 2478 724
rect 2446 447 2522 505
rect 2338 216 2370 226
rect 2230 161 2262 214
rect 2128 106 2160 116
rect 2225 152 2267 161
rect 2225 112 2226 152
rect 2266 112 2267 152
rect 2225 103 2267 112
rect 2338 148 2370 184
rect 2338 48 2370 116
rect 2446 216 2478 447
rect 2446 148 2478 184
rect 2446 106 2478 116
rect 0 16 2592 48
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
rect 2464 -16 2528 16
rect 2560 -16 2592 16
rect 0 -48 2592 -16
<< via1 >>
rect 746 892 786 896
rect 746 860 750 892
rect 750 860 782 892
rect 782 860 786 892
rect 746 856 786 860
rect 1268 892 1308 896
rect 1268 860 1272 892
rect 1272 860 1304 892
rect 1304 860 1308 892
rect 1268 856 1308 860
rect 950 774 990 814
rect 1052 774 1092 814
rect 76 456 116 496
rect 204 370 244 410
rect 1716 892 1756 896
rect 1716 860 1720 892
rect 1720 860 1752 892
rect 1752 860 1756 892
rect 1716 856 1756 860
rect 1052 456 1092 496
rect 1160 456 1200 496
rect 950 216 990 234
rect 950 194 954 216
rect 954 194 986 216
rect 986 194 990 216
rect 746 148 786 152
rect 746 116 750 148
rect 750 116 782 148
rect 782 116 786 148
rect 746 112 786 116
rect 1325 456 1365 496
rect 1234 370 1274 410
rect 1920 892 1960 896
rect 1920 860 1924 892
rect 1924 860 1956 892
rect 1956 860 1960 892
rect 1920 856 1960 860
rect 1268 194 1308 234
rect 1052 148 1092 152
rect 1052 116 1056 148
rect 1056 116 1088 148
rect 1088 116 1092 148
rect 1052 112 1092 116
rect 2226 892 2266 896
rect 2226 860 2230 892
rect 2230 860 2262 892
rect 2262 860 2266 892
rect 2226 856 2266 860
rect 1920 148 1960 152
rect 1920 116 1924 148
rect 1924 116 1956 148
rect 1956 116 1960 148
rect 1920 112 1960 116
rect 2226 148 2266 152
rect 2226 116 2230 148
rect 2230 116 2262 148
rect 2262 116 2266 148
rect 2226 112 2266 116
<< metal2 >>
rect 737 856 746 896
rect 786 856 1268 896
rect 1308 856 1317 896
rect 1707 856 1716 896
rect 1756 856 1920 896
rect 1960 856 2226 896
rect 2266 856 2275 896
rect 941 774 950 814
rect 990 774 1052 814
rect 1092 774 1101 814
rect 67 456 76 496
rect 116 456 1052 496
rect 1092 456 1101 496
rect 1151 456 1160 496
rect 1200 456 1325 496
rect 1365 456 1374 496
rect 195 370 204 410
rect 244 370 1234 410
rect 1274 370 1283 410
rect 941 194 950 234
rect 990 194 1268 234
rect 1308 194 1317 234
rect 737 112 746 152
rect 786 112 1052 152
rect 1092 112 1101 152
rect 1911 112 1920 152
rect 1960 112 2226 152
rect 2266 112 2275 152
<< labels >>
flabel via1 224 390 224 390 0 FreeSans 160 0 0 0 n1
flabel metal1 428 476 428 476 0 FreeSans 160 0 0 0 n2
flabel metal1 766 476 766 476 0 FreeSans 160 0 0 0 n3
flabel metal1 970 476 970 476 0 FreeSans 160 0 0 0 n4
flabel via1 1180 476 1180 476 0 FreeSans 160 0 0 0 p
flabel metal1 1418 476 1418 476 0 FreeSans 160 0 0 0 pb
flabel metal1 1634 476 1634 476 0 FreeSans 160 0 0 0 pp
flabel metal1 1940 476 1940 476 0 FreeSans 160 0 0 0 a
flabel metal1 2144 476 2144 476 0 FreeSans 160 0 0 0 b
flabel metal1 1798 447 1854 505 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel metal1 70 447 122 505 0 FreeSans 160 0 0 0 CK
port 2 nsew signal input
flabel metal1 2446 447 2522 505 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 960 2592 1056 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -48 2592 48 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2592 1008
string LEFclass CORE
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

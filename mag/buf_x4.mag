magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -22000 -22000 22000 22000
<< nwell >>
rect -48 480 912 1092
<< nmos >>
rect 160 102 186 262
rect 364 102 390 262
rect 466 102 492 262
rect 568 102 594 262
rect 670 102 696 262
<< pmos >>
rect 160 690 186 906
rect 262 690 288 906
rect 364 690 390 906
rect 466 690 492 906
rect 568 690 594 906
rect 670 690 696 906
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
rect 186 116 208 148
rect 240 116 254 148
rect 186 102 254 116
rect 296 216 364 262
rect 296 184 310 216
rect 342 184 364 216
rect 296 148 364 184
rect 296 116 310 148
rect 342 116 364 148
rect 296 102 364 116
rect 390 216 466 262
rect 390 184 412 216
rect 444 184 466 216
rect 390 148 466 184
rect 390 116 412 148
rect 444 116 466 148
rect 390 102 466 116
rect 492 216 568 262
rect 492 184 514 216
rect 546 184 568 216
rect 492 148 568 184
rect 492 116 514 148
rect 546 116 568 148
rect 492 102 568 116
rect 594 216 670 262
rect 594 184 616 216
rect 648 184 670 216
rect 594 148 670 184
rect 594 116 616 148
rect 648 116 670 148
rect 594 102 670 116
rect 696 216 764 262
rect 696 184 718 216
rect 750 184 764 216
rect 696 148 764 184
rect 696 116 718 148
rect 750 116 764 148
rect 696 102 764 116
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
rect 186 892 262 906
rect 186 860 208 892
rect 240 860 262 892
rect 186 824 262 860
rect 186 792 208 824
rect 240 792 262 824
rect 186 756 262 792
rect 186 724 208 756
rect 240 724 262 756
rect 186 690 262 724
rect 288 892 364 906
rect 288 860 310 892
rect 342 860 364 892
rect 288 824 364 860
rect 288 792 310 824
rect 342 792 364 824
rect 288 756 364 792
rect 288 724 310 756
rect 342 724 364 756
rect 288 690 364 724
rect 390 892 466 906
rect 390 860 412 892
rect 444 860 466 892
rect 390 824 466 860
rect 390 792 412 824
rect 444 792 466 824
rect 390 756 466 792
rect 390 724 412 756
rect 444 724 466 756
rect 390 690 466 724
rect 492 892 568 906
rect 492 860 514 892
rect 546 860 568 892
rect 492 824 568 860
rect 492 792 514 824
rect 546 792 568 824
rect 492 756 568 792
rect 492 724 514 756
rect 546 724 568 756
rect 492 690 568 724
rect 594 892 670 906
rect 594 860 616 892
rect 648 860 670 892
rect 594 824 670 860
rect 594 792 616 824
rect 648 792 670 824
rect 594 756 670 792
rect 594 724 616 756
rect 648 724 670 756
rect 594 690 670 724
rect 696 892 764 906
rect 696 860 718 892
rect 750 860 764 892
rect 696 824 764 860
rect 696 792 718 824
rect 750 792 764 824
rect 696 756 764 792
rect 696 724 718 756
rect 750 724 764 756
rect 696 690 764 724
<< ndiffc >>
rect 106 184 138 216
rect 106 116 138 148
rect 208 184 240 216
rect 208 116 240 148
rect 310 184 342 216
rect 310 116 342 148
rect 412 184 444 216
rect 412 116 444 148
rect 514 184 546 216
rect 514 116 546 148
rect 616 184 648 216
rect 616 116 648 148
rect 718 184 750 216
rect 718 116 750 148
<< pdiffc >>
rect 106 860 138 892
rect 106 792 138 824
rect 106 724 138 756
rect 208 860 240 892
rect 208 792 240 824
rect 208 724 240 756
rect 310 860 342 892
rect 310 792 342 824
rect 310 724 342 756
rect 412 860 444 892
rect 412 792 444 824
rect 412 724 444 756
rect 514 860 546 892
rect 514 792 546 824
rect 514 724 546 756
rect 616 860 648 892
rect 616 792 648 824
rect 616 724 648 756
rect 718 860 750 892
rect 718 792 750 824
rect 718 724 750 756
<< psubdiff >>
rect 0 410 864 424
rect 0 378 704 410
rect 736 378 864 410
rect 0 364 864 378
rect 0 36 50 364
rect 814 36 864 364
rect 0 16 864 36
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 864 16
rect 0 -36 864 -16
<< nsubdiff >>
rect 0 1024 864 1044
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 864 1024
rect 0 972 864 992
rect 0 588 30 972
rect 834 588 864 972
rect 0 574 864 588
rect 0 542 704 574
rect 736 542 864 574
rect 0 528 864 542
<< psubdiffcont >>
rect 704 378 736 410
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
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
rect 704 542 736 574
<< poly >>
rect 160 906 186 942
rect 262 906 288 942
rect 364 906 390 942
rect 466 906 492 942
rect 568 906 594 942
rect 670 906 696 942
rect 160 662 186 690
rect 262 662 288 690
rect 364 662 390 690
rect 466 662 492 690
rect 568 662 594 690
rect 670 662 696 690
rect 66 648 288 662
rect 66 616 80 648
rect 112 616 288 648
rect 66 602 288 616
rect 324 648 696 662
rect 324 616 338 648
rect 370 616 696 648
rect 324 602 696 616
rect 66 322 186 336
rect 66 290 80 322
rect 112 290 186 322
rect 66 276 186 290
rect 324 322 696 336
rect 324 290 338 322
rect 370 290 696 322
rect 324 276 696 290
rect 160 262 186 276
rect 364 262 390 276
rect 466 262 492 276
rect 568 262 594 276
rect 670 262 696 276
rect 160 66 186 102
rect 364 66 390 102
rect 466 66 492 102
rect 568 66 594 102
rect 670 66 696 102
<< polycont >>
rect 80 616 112 648
rect 338 616 370 648
rect 80 290 112 322
rect 338 290 370 322
<< metal1 >>
rect 0 1024 864 1056
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 864 1024
rect 0 960 864 992
rect 106 892 138 960
rect 106 824 138 860
rect 106 756 138 792
rect 106 714 138 724
rect 208 892 240 902
rect 208 824 240 860
rect 208 756 240 792
rect 208 658 240 724
rect 310 892 342 960
rect 310 824 342 860
rect 310 756 342 792
rect 310 714 342 724
rect 412 892 444 902
rect 412 824 444 860
rect 412 756 444 792
rect 80 648 112 658
rect 80 505 112 616
rect 208 648 370 658
rect 208 616 338 648
rect 208 606 370 616
rect 70 447 122 505
rect 80 322 112 447
rect 80 280 112 290
rect 208 332 240 606
rect 412 505 444 724
rect 514 892 546 960
rect 514 824 546 860
rect 514 756 546 792
rect 514 714 546 724
rect 616 892 648 902
rect 616 824 648 860
rect 616 756 648 792
rect 616 505 648 724
rect 718 892 750 960
rect 718 824 750 860
rect 718 756 750 792
rect 718 714 750 724
rect 690 574 750 588
rect 690 542 704 574
rect 736 542 750 574
rect 690 528 750 542
rect 412 447 648 505
rect 208 322 370 332
rect 208 290 338 322
rect 208 280 370 290
rect 106 216 138 226
rect 106 148 138 184
rect 106 48 138 116
rect 208 216 240 280
rect 208 148 240 184
rect 208 106 240 116
rect 310 216 342 226
rect 310 148 342 184
rect 310 48 342 116
rect 412 216 444 447
rect 412 148 444 184
rect 412 106 444 116
rect 514 216 546 226
rect 514 148 546 184
rect 514 48 546 116
rect 616 216 648 447
rect 690 410 750 424
rect 690 378 704 410
rect 736 378 750 410
rect 690 364 750 378
rect 616 148 648 184
rect 616 106 648 116
rect 718 216 750 226
rect 718 148 750 184
rect 718 48 750 116
rect 0 16 864 48
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 864 16
rect 0 -48 864 -16
<< labels >>
flabel metal1 70 447 122 505 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 412 447 648 505 0 FreeSans 160 0 0 0 X
port 2 nsew signal output
flabel metal1 0 960 864 1056 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -48 864 48 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 864 1008
string LEFclass CORE
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

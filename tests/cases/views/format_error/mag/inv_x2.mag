magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -22000 -22000 22000 22000
<< nwell >>
rect -48 480 528 1092
<< nmos >>
rect 160 102 186 262
rect 262 102 288 262
<< pmos >>
rect 160 690 186 906
rect 262 690 288 906
<< ndiff >>
rect 92 216 x 262
rect 92 184 106 216
rect 138 184 160 216
rect 92 148 160 184
rect 92 116 106 148
rect 138 116 160 148
rect 92 102 160 116
rect 186 216 262 262
rect 186 184 208 216
rect 240 184 262 216
rect 186 148 262 184
rect 186 116 208 148
rect 240 116 262 148
rect 186 102 262 116
rect 288 216 356 262
rect 288 184 310 216
rect 342 184 356 216
rect 288 148 356 184
rect 288 116 310 148
rect 342 116 356 148
rect 288 102 356 116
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
rect 288 892 356 906
rect 288 860 310 892
rect 342 860 356 892
rect 288 824 356 860
rect 288 792 310 824
rect 342 792 356 824
rect 288 756 356 792
rect 288 724 310 756
rect 342 724 356 756
rect 288 690 356 724
<< ndiffc >>
rect 106 184 138 216
rect 106 116 138 148
rect 208 184 240 216
rect 208 116 240 148
rect 310 184 342 216
rect 310 116 342 148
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
<< psubdiff >>
rect 0 410 480 424
rect 0 378 352 410
rect 384 378 480 410
rect 0 364 480 378
rect 0 36 50 364
rect 430 36 480 364
rect 0 16 480 36
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 480 16
rect 0 -36 480 -16
<< nsubdiff >>
rect 0 1024 480 1044
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 480 1024
rect 0 972 480 992
rect 0 588 30 972
rect 450 588 480 972
rect 0 574 480 588
rect 0 542 352 574
rect 384 542 480 574
rect 0 528 480 542
<< psubdiffcont >>
rect 352 378 384 410
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
<< nsubdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
rect 320 992 352 1024
rect 416 992 448 1024
rect 352 542 384 574
<< poly >>
rect 160 906 186 942
rect 262 906 288 942
rect 160 662 186 690
rect 262 662 288 690
rect 66 648 288 662
rect 66 616 80 648
rect 112 616 288 648
rect 66 602 288 616
rect 66 322 288 336
rect 66 290 80 322
rect 112 290 288 322
rect 66 276 288 290
rect 160 262 186 276
rect 262 262 288 276
rect 160 66 186 102
rect 262 66 288 102
<< polycont >>
rect 80 616 112 648
rect 80 290 112 322
<< metal1 >>
rect 0 1024 480 1056
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 480 1024
rect 0 960 480 992
rect 106 892 138 960
rect 106 824 138 860
rect 106 756 138 792
rect 106 714 138 724
rect 208 892 240 902
rect 208 824 240 860
rect 208 756 240 792
rect 80 648 112 658
rect 80 505 112 616
rect 208 505 240 724
rect 310 892 342 960
rect 310 824 342 860
rect 310 756 342 792
rect 310 714 342 724
rect 338 574 398 588
rect 338 542 352 574
rect 384 542 398 574
rect 338 528 398 542
rect 70 447 122 505
rect 166 447 240 505
rect 80 322 112 447
rect 80 280 112 290
rect 106 216 138 226
rect 106 148 138 184
rect 106 48 138 116
rect 208 216 240 447
rect 338 410 398 424
rect 338 378 352 410
rect 384 378 398 410
rect 338 364 398 378
rect 208 148 240 184
rect 208 106 240 116
rect 310 216 342 226
rect 310 148 342 184
rect 310 48 342 116
rect 0 16 480 48
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 480 16
rect 0 -48 480 -16
<< labels >>
flabel metal1 70 447 122 505 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 166 447 240 505 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 960 480 1056 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -48 480 48 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 1008
string LEFclass CORE
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

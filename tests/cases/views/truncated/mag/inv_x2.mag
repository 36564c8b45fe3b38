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
rect 92 216 160 262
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

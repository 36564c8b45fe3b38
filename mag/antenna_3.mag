magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -22000 -22000 22000 22000
<< nwell >>
rect -48 480 336 1092
<< psubdiff >>
rect 0 364 288 424
rect 0 36 50 364
rect 238 36 288 364
rect 0 16 288 36
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -36 288 -16
<< nsubdiff >>
rect 0 1024 288 1044
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 288 1024
rect 0 972 288 992
rect 0 588 30 972
rect 258 588 288 972
rect 0 528 288 588
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
<< nsubdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
<< pdiode >>
rect 72 898 216 930
rect 72 866 94 898
rect 126 866 162 898
rect 194 866 216 898
rect 72 830 216 866
rect 72 798 94 830
rect 126 798 162 830
rect 194 798 216 830
rect 72 762 216 798
rect 72 730 94 762
rect 126 730 162 762
rect 194 730 216 762
rect 72 694 216 730
rect 72 662 94 694
rect 126 662 162 694
rect 194 662 216 694
rect 72 630 216 662
<< ndiode >>
rect 92 284 196 322
rect 92 252 128 284
rect 160 252 196 284
rect 92 216 196 252
rect 92 184 128 216
rect 160 184 196 216
rect 92 148 196 184
rect 92 116 128 148
rect 160 116 196 148
rect 92 78 196 116
<< pdiodecont >>
rect 94 866 126 898
rect 162 866 194 898
rect 94 798 126 830
rect 162 798 194 830
rect 94 730 126 762
rect 162 730 194 762
rect 94 662 126 694
rect 162 662 194 694
<< ndiodecont >>
rect 128 252 160 284
rect 128 184 160 216
rect 128 116 160 148
<< metal1 >>
rect 0 1024 288 1056
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 288 1024
rect 0 960 288 992
rect 84 898 204 908
rect 84 866 94 898
rect 126 866 162 898
rect 194 866 204 898
rect 84 830 204 866
rect 84 798 94 830
rect 126 798 162 830
rect 194 798 204 830
rect 84 762 204 798
rect 84 730 94 762
rect 126 730 162 762
rect 194 730 204 762
rect 84 694 204 730
rect 84 662 94 694
rect 126 662 162 694
rect 194 662 204 694
rect 84 652 204 662
rect 128 505 160 652
rect 70 447 160 505
rect 128 284 160 447
rect 128 216 160 252
rect 128 148 160 184
rect 128 106 160 116
rect 0 16 288 48
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -48 288 -16
<< labels >>
flabel metal1 70 447 160 505 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 0 960 288 1056 0 FreeSans 160 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal1 0 -48 288 48 0 FreeSans 160 0 0 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 1008
string LEFclass CORE ANTENNACELL
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

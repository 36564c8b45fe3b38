magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -11000 -11000 11000 11000
<< nwell >>
rect -24 240 120 546
<< psubdiff >>
rect 0 182 96 212
rect 0 18 25 182
rect 71 18 96 182
rect 0 8 96 18
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 96 8
rect 0 -18 96 -8
<< nsubdiff >>
rect 0 512 96 522
rect 0 496 16 512
rect 32 496 64 512
rect 80 496 96 512
rect 0 486 96 496
rect 0 294 15 486
rect 81 294 96 486
rect 0 264 96 294
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
<< nsubdiffcont >>
rect 16 496 32 512
rect 64 496 80 512
<< metal1 >>
rect 0 512 96 528
rect 0 496 16 512
rect 32 496 64 512
rect 80 496 96 512
rect 0 480 96 496
rect 0 8 96 24
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 96 8
rect 0 -24 96 -8
<< labels >>
flabel metal1 0 480 96 528 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -24 96 24 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 504
string LEFclass CORE SPACER
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

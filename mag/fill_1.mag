magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -11000 -11000 11000 11000
<< nwell >>
rect -24 240 72 546
<< psubdiff >>
rect 0 8 48 212
rect 0 -8 16 8
rect 32 -8 48 8
rect 0 -18 48 -8
<< nsubdiff >>
rect 0 512 48 522
rect 0 496 16 512
rect 32 496 48 512
rect 0 264 48 496
<< psubdiffcont >>
rect 16 -8 32 8
<< nsubdiffcont >>
rect 16 496 32 512
<< metal1 >>
rect 0 512 48 528
rect 0 496 16 512
rect 32 496 48 512
rect 0 480 48 496
rect 0 8 48 24
rect 0 -8 16 8
rect 32 -8 48 8
rect 0 -24 48 -8
<< labels >>
flabel metal1 0 480 48 528 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -24 48 24 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 504
string LEFclass CORE SPACER
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -11000 -11000 11000 11000
<< nwell >>
rect -24 240 264 546
<< nmos >>
rect 80 51 93 131
rect 131 51 144 131
<< pmos >>
rect 80 345 93 453
rect 131 345 144 453
<< ndiff >>
rect 46 108 80 131
rect 46 92 53 108
rect 69 92 80 108
rect 46 74 80 92
rect 46 58 53 74
rect 69 58 80 74
rect 46 51 80 58
rect 93 108 131 131
rect 93 92 104 108
rect 120 92 131 108
rect 93 74 131 92
rect 93 58 104 74
rect 120 58 131 74
rect 93 51 131 58
rect 144 108 178 131
rect 144 92 155 108
rect 171 92 178 108
rect 144 74 178 92
rect 144 58 155 74
rect 171 58 178 74
rect 144 51 178 58
<< pdiff >>
rect 46 446 80 453
rect 46 430 53 446
rect 69 430 80 446
rect 46 412 80 430
rect 46 396 53 412
rect 69 396 80 412
rect 46 378 80 396
rect 46 362 53 378
rect 69 362 80 378
rect 46 345 80 362
rect 93 446 131 453
rect 93 430 104 446
rect 120 430 131 446
rect 93 412 131 430
rect 93 396 104 412
rect 120 396 131 412
rect 93 378 131 396
rect 93 362 104 378
rect 120 362 131 378
rect 93 345 131 362
rect 144 446 178 453
rect 144 430 155 446
rect 171 430 178 446
rect 144 412 178 430
rect 144 396 155 412
rect 171 396 178 412
rect 144 378 178 396
rect 144 362 155 378
rect 171 362 178 378
rect 144 345 178 362
<< ndiffc >>
rect 53 92 69 108
rect 53 58 69 74
rect 104 92 120 108
rect 104 58 120 74
rect 155 92 171 108
rect 155 58 171 74
<< pdiffc >>
rect 53 430 69 446
rect 53 396 69 412
rect 53 362 69 378
rect 104 430 120 446
rect 104 396 120 412
rect 104 362 120 378
rect 155 430 171 446
rect 155 396 171 412
rect 155 362 171 378
<< psubdiff >>
rect 0 205 240 212
rect 0 189 176 205
rect 192 189 240 205
rect 0 182 240 189
rect 0 18 25 182
rect 215 18 240 182
rect 0 8 240 18
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 240 8
rect 0 -18 240 -8
<< nsubdiff >>
rect 0 512 240 522
rect 0 496 16 512
rect 32 496 64 512
rect 80 496 112 512
rect 128 496 160 512
rect 176 496 208 512
rect 224 496 240 512
rect 0 486 240 496
rect 0 294 15 486
rect 225 294 240 486
rect 0 287 240 294
rect 0 271 176 287
rect 192 271 240 287
rect 0 264 240 271
<< psubdiffcont >>
rect 176 189 192 205
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
<< nsubdiffcont >>
rect 16 496 32 512
rect 64 496 80 512
rect 112 496 128 512
rect 160 496 176 512
rect 208 496 224 512
rect 176 271 192 287
<< poly >>
rect 80 453 93 471
rect 131 453 144 471
rect 80 331 93 345
rect 131 331 144 345
rect 33 324 144 331
rect 33 308 40 324
rect 56 308 144 324
rect 33 301 144 308
rect 33 161 144 168
rect 33 145 40 161
rect 56 145 144 161
rect 33 138 144 145
rect 80 131 93 138
rect 131 131 144 138
rect 80 33 93 51
rect 131 33 144 51
<< polycont >>
rect 40 308 56 324
rect 40 145 56 161
<< metal1 >>
rect 0 512 240 528
rect 0 496 16 512
rect 32 496 64 512
rect 80 496 112 512
rect 128 496 160 512
rect 176 496 208 512
rect 224 496 240 512
rect 0 480 240 496
rect 53 446 69 480
rect 53 412 69 430
rect 53 378 69 396
rect 53 357 69 362
rect 104 446 120 451
rect 104 412 120 430
rect 104 378 120 396
rect 40 324 56 329
rect 40 161 56 308
rect 40 140 56 145
rect 53 108 69 113
rect 53 74 69 92
rect 53 24 69 58
rect 104 108 120 362
rect 155 446 171 480
rect 155 412 171 430
rect 155 378 171 396
rect 155 357 171 362
rect 169 287 199 294
rect 169 271 176 287
rect 192 271 199 287
rect 169 264 199 271
rect 169 205 199 212
rect 169 189 176 205
rect 192 189 199 205
rect 169 182 199 189
rect 104 74 120 92
rect 104 53 120 58
rect 155 108 171 113
rect 155 74 171 92
rect 155 24 171 58
rect 0 8 240 24
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 240 8
rect 0 -24 240 -8
<< labels >>
flabel metal1 40 140 56 329 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 104 140 120 329 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 480 240 528 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -24 240 24 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 240 504
string LEFclass CORE
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

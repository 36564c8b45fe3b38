magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -11000 -11000 11000 11000
<< nwell >>
rect -24 240 456 546
<< nmos >>
rect 80 51 93 131
rect 182 51 195 131
rect 233 51 246 131
rect 284 51 297 131
rect 335 51 348 131
<< pmos >>
rect 80 345 93 453
rect 182 345 195 453
rect 233 345 246 453
rect 284 345 297 453
rect 335 345 348 453
<< ndiff >>
rect 46 108 80 131
rect 46 92 53 108
rect 69 92 80 108
rect 46 74 80 92
rect 46 58 53 74
rect 69 58 80 74
rect 46 51 80 58
rect 93 108 127 131
rect 93 92 104 108
rect 120 92 127 108
rect 93 74 127 92
rect 93 58 104 74
rect 120 58 127 74
rect 93 51 127 58
rect 148 108 182 131
rect 148 92 155 108
rect 171 92 182 108
rect 148 74 182 92
rect 148 58 155 74
rect 171 58 182 74
rect 148 51 182 58
rect 195 108 233 131
rect 195 92 206 108
rect 222 92 233 108
rect 195 74 233 92
rect 195 58 206 74
rect 222 58 233 74
rect 195 51 233 58
rect 246 108 284 131
rect 246 92 257 108
rect 273 92 284 108
rect 246 74 284 92
rect 246 58 257 74
rect 273 58 284 74
rect 246 51 284 58
rect 297 108 335 131
rect 297 92 308 108
rect 324 92 335 108
rect 297 74 335 92
rect 297 58 308 74
rect 324 58 335 74
rect 297 51 335 58
rect 348 108 382 131
rect 348 92 359 108
rect 375 92 382 108
rect 348 74 382 92
rect 348 58 359 74
rect 375 58 382 74
rect 348 51 382 58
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
rect 93 446 127 453
rect 93 430 104 446
rect 120 430 127 446
rect 93 412 127 430
rect 93 396 104 412
rect 120 396 127 412
rect 93 378 127 396
rect 93 362 104 378
rect 120 362 127 378
rect 93 345 127 362
rect 148 446 182 453
rect 148 430 155 446
rect 171 430 182 446
rect 148 412 182 430
rect 148 396 155 412
rect 171 396 182 412
rect 148 378 182 396
rect 148 362 155 378
rect 171 362 182 378
rect 148 345 182 362
rect 195 446 233 453
rect 195 430 206 446
rect 222 430 233 446
rect 195 412 233 430
rect 195 396 206 412
rect 222 396 233 412
rect 195 378 233 396
rect 195 362 206 378
rect 222 362 233 378
rect 195 345 233 362
rect 246 446 284 453
rect 246 430 257 446
rect 273 430 284 446
rect 246 412 284 430
rect 246 396 257 412
rect 273 396 284 412
rect 246 378 284 396
rect 246 362 257 378
rect 273 362 284 378
rect 246 345 284 362
rect 297 446 335 453
rect 297 430 308 446
rect 324 430 335 446
rect 297 412 335 430
rect 297 396 308 412
rect 324 396 335 412
rect 297 378 335 396
rect 297 362 308 378
rect 324 362 335 378
rect 297 345 335 362
rect 348 446 382 453
rect 348 430 359 446
rect 375 430 382 446
rect 348 412 382 430
rect 348 396 359 412
rect 375 396 382 412
rect 348 378 382 396
rect 348 362 359 378
rect 375 362 382 378
rect 348 345 382 362
<< ndiffc >>
rect 53 92 69 108
rect 53 58 69 74
rect 104 92 120 108
rect 104 58 120 74
rect 155 92 171 108
rect 155 58 171 74
rect 206 92 222 108
rect 206 58 222 74
rect 257 92 273 108
rect 257 58 273 74
rect 308 92 324 108
rect 308 58 324 74
rect 359 92 375 108
rect 359 58 375 74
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
rect 206 430 222 446
rect 206 396 222 412
rect 206 362 222 378
rect 257 430 273 446
rect 257 396 273 412
rect 257 362 273 378
rect 308 430 324 446
rect 308 396 324 412
rect 308 362 324 378
rect 359 430 375 446
rect 359 396 375 412
rect 359 362 375 378
<< psubdiff >>
rect 0 205 432 212
rect 0 189 162 205
rect 178 189 432 205
rect 0 182 432 189
rect 0 18 25 182
rect 407 18 432 182
rect 0 8 432 18
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 432 8
rect 0 -18 432 -8
<< nsubdiff >>
rect 0 512 432 522
rect 0 496 16 512
rect 32 496 64 512
rect 80 496 112 512
rect 128 496 160 512
rect 176 496 208 512
rect 224 496 256 512
rect 272 496 304 512
rect 320 496 352 512
rect 368 496 400 512
rect 416 496 432 512
rect 0 486 432 496
rect 0 294 15 486
rect 417 294 432 486
rect 0 287 432 294
rect 0 271 162 287
rect 178 271 432 287
rect 0 264 432 271
<< psubdiffcont >>
rect 162 189 178 205
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
<< nsubdiffcont >>
rect 16 496 32 512
rect 64 496 80 512
rect 112 496 128 512
rect 160 496 176 512
rect 208 496 224 512
rect 256 496 272 512
rect 304 496 320 512
rect 352 496 368 512
rect 400 496 416 512
rect 162 271 178 287
<< poly >>
rect 80 453 93 471
rect 182 453 195 471
rect 233 453 246 471
rect 284 453 297 471
rect 335 453 348 471
rect 80 331 93 345
rect 182 331 195 345
rect 233 331 246 345
rect 284 331 297 345
rect 335 331 348 345
rect 33 324 93 331
rect 33 308 40 324
rect 56 308 93 324
rect 33 301 93 308
rect 113 324 348 331
rect 113 308 120 324
rect 136 308 348 324
rect 113 301 348 308
rect 33 161 93 168
rect 33 145 40 161
rect 56 145 93 161
rect 33 138 93 145
rect 113 161 348 168
rect 113 145 120 161
rect 136 145 348 161
rect 113 138 348 145
rect 80 131 93 138
rect 182 131 195 138
rect 233 131 246 138
rect 284 131 297 138
rect 335 131 348 138
rect 80 33 93 51
rect 182 33 195 51
rect 233 33 246 51
rect 284 33 297 51
rect 335 33 348 51
<< polycont >>
rect 40 308 56 324
rect 120 308 136 324
rect 40 145 56 161
rect 120 145 136 161
<< metal1 >>
rect 0 512 432 528
rect 0 496 16 512
rect 32 496 64 512
rect 80 496 112 512
rect 128 496 160 512
rect 176 496 208 512
rect 224 496 256 512
rect 272 496 304 512
rect 320 496 352 512
rect 368 496 400 512
rect 416 496 432 512
rect 0 480 432 496
rect 53 446 69 480
rect 53 412 69 430
rect 53 378 69 396
rect 53 357 69 362
rect 104 446 120 451
rect 104 412 120 430
rect 104 378 120 396
rect 104 329 120 362
rect 155 446 171 480
rect 155 412 171 430
rect 155 378 171 396
rect 155 357 171 362
rect 206 446 222 451
rect 206 412 222 430
rect 206 378 222 396
rect 40 324 56 329
rect 40 161 56 308
rect 40 140 56 145
rect 104 324 136 329
rect 104 308 120 324
rect 104 303 136 308
rect 104 166 120 303
rect 155 287 185 294
rect 155 271 162 287
rect 178 271 185 287
rect 155 264 185 271
rect 206 246 222 362
rect 257 446 273 480
rect 257 412 273 430
rect 257 378 273 396
rect 257 357 273 362
rect 308 446 324 451
rect 308 412 324 430
rect 308 378 324 396
rect 308 246 324 362
rect 359 446 375 480
rect 359 412 375 430
rect 359 378 375 396
rect 359 357 375 362
rect 206 230 324 246
rect 155 205 185 212
rect 155 189 162 205
rect 178 189 185 205
rect 155 182 185 189
rect 104 161 136 166
rect 104 145 120 161
rect 104 140 136 145
rect 53 108 69 113
rect 53 74 69 92
rect 53 24 69 58
rect 104 108 120 140
rect 104 74 120 92
rect 104 53 120 58
rect 155 108 171 113
rect 155 74 171 92
rect 155 24 171 58
rect 206 108 222 230
rect 206 74 222 92
rect 206 53 222 58
rect 257 108 273 113
rect 257 74 273 92
rect 257 24 273 58
rect 308 108 324 230
rect 308 74 324 92
rect 308 53 324 58
rect 359 108 375 113
rect 359 74 375 92
rect 359 24 375 58
rect 0 8 432 24
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 432 8
rect 0 -24 432 -8
<< labels >>
flabel metal1 40 140 56 329 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 206 140 222 329 0 FreeSans 80 0 0 0 X
port 2 nsew signal output
flabel metal1 0 480 432 528 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -24 432 24 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 432 504
string LEFclass CORE
string LEFsite kadet_core
string LEFsymmetry X Y
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 498 1126
<< pwell >>
rect 0 0 460 319
<< nmos >>
rect 123 47 153 319
rect 215 47 245 319
<< pmos >>
rect 123 580 153 988
rect 215 580 245 988
<< ndiff >>
rect 63 47 123 85
rect 153 47 215 319
rect 245 47 305 85
rect 63 85 75 119
rect 109 85 123 119
rect 245 85 259 119
rect 293 85 305 119
rect 63 119 123 153
rect 245 119 305 153
rect 63 153 75 187
rect 109 153 123 187
rect 245 153 259 187
rect 293 153 305 187
rect 63 187 123 221
rect 245 187 305 221
rect 63 221 75 255
rect 109 221 123 255
rect 245 221 259 255
rect 293 221 305 255
rect 63 255 123 319
rect 245 255 305 319
<< pdiff >>
rect 63 580 123 629
rect 153 580 215 629
rect 245 580 305 629
rect 63 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 215 663
rect 245 629 259 663
rect 293 629 305 663
rect 63 663 123 697
rect 153 663 215 697
rect 245 663 305 697
rect 63 697 75 731
rect 109 697 123 731
rect 153 697 167 731
rect 201 697 215 731
rect 245 697 259 731
rect 293 697 305 731
rect 63 731 123 765
rect 153 731 215 765
rect 245 731 305 765
rect 63 765 75 799
rect 109 765 123 799
rect 153 765 167 799
rect 201 765 215 799
rect 245 765 259 799
rect 293 765 305 799
rect 63 799 123 833
rect 153 799 215 833
rect 245 799 305 833
rect 63 833 75 867
rect 109 833 123 867
rect 153 833 167 867
rect 201 833 215 867
rect 245 833 259 867
rect 293 833 305 867
rect 63 867 123 901
rect 153 867 215 901
rect 245 867 305 901
rect 63 901 75 935
rect 109 901 123 935
rect 153 901 167 935
rect 201 901 215 935
rect 245 901 259 935
rect 293 901 305 935
rect 63 935 123 988
rect 153 935 215 988
rect 245 935 305 988
<< ndiffc >>
rect 75 85 109 119
rect 259 85 293 119
rect 75 153 109 187
rect 259 153 293 187
rect 75 221 109 255
rect 259 221 293 255
<< pdiffc >>
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
rect 75 697 109 731
rect 167 697 201 731
rect 259 697 293 731
rect 75 765 109 799
rect 167 765 201 799
rect 259 765 293 799
rect 75 833 109 867
rect 167 833 201 867
rect 259 833 293 867
rect 75 901 109 935
rect 167 901 201 935
rect 259 901 293 935
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 123 319 153 341
rect 215 319 245 477
rect 111 341 165 357
rect 111 357 121 391
rect 155 357 165 391
rect 111 391 165 407
rect 123 407 153 580
rect 203 477 257 493
rect 203 493 213 527
rect 247 493 257 527
rect 203 527 257 543
rect 215 543 245 580
rect 123 988 153 1014
rect 215 988 245 1014
<< polycont >>
rect 121 357 155 391
rect 213 493 247 527
<< locali >>
rect 385 0 443 289
rect 259 68 293 85
rect 75 69 109 85
rect 75 119 109 153
rect 259 119 293 153
rect 75 187 109 221
rect 259 187 293 221
rect 109 221 155 255
rect 75 255 155 271
rect 259 255 293 271
rect 121 271 155 289
rect 385 289 397 323
rect 431 289 443 323
rect 385 323 443 544
rect 29 357 121 391
rect 155 357 171 391
rect 247 357 293 391
rect 29 391 63 543
rect 259 391 293 409
rect 259 409 339 425
rect 155 425 201 459
rect 259 425 305 459
rect 167 459 201 493
rect 305 459 339 475
rect 167 493 213 527
rect 247 493 263 527
rect 167 595 201 629
rect 385 612 443 1088
rect 75 613 109 629
rect 259 613 293 629
rect 75 663 109 697
rect 167 663 201 697
rect 259 663 293 697
rect 75 731 109 765
rect 167 731 201 765
rect 259 731 293 765
rect 75 799 109 833
rect 167 799 201 833
rect 259 799 293 833
rect 75 867 109 901
rect 167 867 201 901
rect 259 867 293 901
rect 75 935 109 1020
rect 167 935 201 951
rect 259 935 293 1020
<< rlocali >>
rect 385 544 443 612
<< viali >>
rect 259 34 293 68
rect 121 289 155 323
rect 397 289 431 323
rect 213 357 247 391
rect 121 425 155 459
rect 305 425 339 459
rect 167 561 201 595
rect 75 1020 109 1054
rect 259 1020 293 1054
<< metal1 >>
rect 0 -96 460 34
rect 0 34 259 68
rect 293 34 460 68
rect 0 68 460 96
rect 32 224 290 252
rect 32 252 60 428
rect 262 252 290 292
rect 109 283 167 289
rect 385 283 443 289
rect 109 289 121 323
rect 155 289 167 323
rect 385 289 397 292
rect 431 289 443 323
rect 262 292 397 320
rect 385 320 397 323
rect 109 323 167 329
rect 385 323 443 329
rect 124 329 152 360
rect 201 351 259 357
rect 201 357 213 360
rect 247 357 259 391
rect 124 360 213 388
rect 201 388 213 391
rect 201 391 259 397
rect 109 419 167 425
rect 293 419 351 425
rect 109 425 121 428
rect 155 425 167 459
rect 293 425 305 459
rect 339 425 351 459
rect 32 428 121 456
rect 109 456 121 459
rect 109 459 167 465
rect 293 459 351 465
rect 308 465 336 496
rect 170 496 336 524
rect 170 524 198 555
rect 155 555 213 561
rect 155 561 167 595
rect 201 561 213 595
rect 155 595 213 601
rect 0 992 460 1020
rect 0 1020 75 1054
rect 109 1020 259 1054
rect 293 1020 460 1054
rect 0 1054 460 1184
<< labels >>
flabel locali s 29 493 63 527 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 397 493 431 527 0 FreeSans 200 0 0 0 EN
port 2 nsew signal input
flabel locali s 397 629 431 663 0 FreeSans 200 0 0 0 EN_TOP
port 3 nsew signal input
flabel locali s 305 425 339 459 0 FreeSans 200 0 0 0 Y
port 4 nsew signal output
flabel metal1 s 0 992 460 1184 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 0 -96 460 96 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 29 1037 63 1071 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 17 63 51 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 1088
string GENERATOR beadline
string LEFclass CORE
string LEFsite beadline16
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 460 544
string MASKHINTS_PSDM 0 555 460 1088
<< end >>

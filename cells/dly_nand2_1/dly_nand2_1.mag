magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 498 1126
<< pwell >>
rect 0 0 460 319
<< nmos >>
rect 123 151 153 319
rect 215 151 245 319
<< pmos >>
rect 123 580 153 832
rect 215 580 245 832
<< ndiff >>
rect 63 151 123 221
rect 153 151 215 319
rect 245 151 305 221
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
rect 63 799 123 832
rect 153 799 215 832
rect 245 799 305 832
<< ndiffc >>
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
<< poly >>
rect 123 125 153 151
rect 215 125 245 151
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
rect 123 832 153 858
rect 215 832 245 858
<< polycont >>
rect 121 357 155 391
rect 213 493 247 527
<< locali >>
rect 385 0 443 493
rect 259 68 293 221
rect 75 205 109 221
rect 75 255 109 289
rect 259 255 293 271
rect 105 357 121 391
rect 155 357 171 391
rect 121 391 155 543
rect 213 391 247 493
rect 305 409 339 425
rect 305 459 339 475
rect 197 493 213 527
rect 247 493 263 527
rect 385 493 397 527
rect 431 493 443 527
rect 385 527 443 544
rect 385 612 443 1088
rect 75 613 109 629
rect 167 613 201 629
rect 259 613 293 629
rect 75 663 109 697
rect 167 663 201 697
rect 259 663 293 697
rect 75 731 109 765
rect 167 731 201 765
rect 259 731 293 765
rect 75 799 109 1020
rect 167 799 201 833
rect 259 799 293 1020
<< rlocali >>
rect 385 544 443 612
<< viali >>
rect 259 34 293 68
rect 75 289 109 323
rect 213 357 247 391
rect 305 425 339 459
rect 397 493 431 527
rect 167 833 201 867
rect 75 1020 109 1054
rect 259 1020 293 1054
<< metal1 >>
rect 0 -96 460 34
rect 0 34 259 68
rect 293 34 460 68
rect 0 68 460 96
rect 63 283 121 289
rect 63 289 75 323
rect 109 289 121 292
rect 109 292 336 320
rect 109 320 121 323
rect 308 320 336 419
rect 63 323 121 329
rect 201 351 259 357
rect 201 357 213 360
rect 247 357 259 391
rect 32 360 213 388
rect 32 388 60 564
rect 201 388 213 391
rect 201 391 259 397
rect 293 419 351 425
rect 293 425 305 428
rect 339 425 351 459
rect 216 428 305 456
rect 216 456 244 564
rect 293 456 305 459
rect 293 459 351 465
rect 385 487 443 493
rect 385 493 397 527
rect 431 493 443 527
rect 385 527 443 533
rect 400 533 428 564
rect 32 564 106 592
rect 170 564 244 592
rect 308 564 428 592
rect 78 592 106 904
rect 170 592 198 827
rect 308 592 336 904
rect 155 827 213 833
rect 155 833 167 867
rect 201 833 213 867
rect 155 867 213 873
rect 78 904 336 932
rect 0 992 460 1020
rect 0 1020 75 1054
rect 109 1020 259 1054
rect 293 1020 460 1054
rect 0 1054 460 1184
<< labels >>
flabel locali s 121 493 155 527 0 FreeSans 200 0 0 0 A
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

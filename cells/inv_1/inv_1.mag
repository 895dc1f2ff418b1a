magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 314 1126
<< pwell >>
rect 0 0 276 319
<< nmos >>
rect 123 189 153 319
<< pmos >>
rect 123 580 153 780
<< ndiff >>
rect 63 189 123 221
rect 153 189 213 221
rect 63 221 75 255
rect 109 221 123 255
rect 153 221 167 255
rect 201 221 213 255
rect 63 255 123 319
rect 153 255 213 319
<< pdiff >>
rect 63 580 123 629
rect 153 580 213 629
rect 63 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 213 663
rect 63 663 123 697
rect 153 663 213 697
rect 63 697 75 731
rect 109 697 123 731
rect 153 697 167 731
rect 201 697 213 731
rect 63 731 123 780
rect 153 731 213 780
<< ndiffc >>
rect 75 221 109 255
rect 167 221 201 255
<< pdiffc >>
rect 75 629 109 663
rect 167 629 201 663
rect 75 697 109 731
rect 167 697 201 731
<< poly >>
rect 123 163 153 189
rect 123 319 153 341
rect 111 341 165 357
rect 111 357 121 391
rect 155 357 165 391
rect 111 391 165 407
rect 123 407 153 580
rect 123 780 153 806
<< polycont >>
rect 121 357 155 391
<< locali >>
rect 75 68 109 221
rect 167 205 201 221
rect 75 255 109 271
rect 167 255 201 289
rect 167 289 247 323
rect 213 323 247 613
rect 105 357 121 391
rect 155 357 171 391
rect 75 613 109 629
rect 167 613 247 629
rect 201 629 247 663
rect 75 663 109 697
rect 167 663 201 697
rect 75 731 109 1020
rect 167 731 201 747
<< viali >>
rect 75 34 109 68
rect 75 1020 109 1054
<< metal1 >>
rect 0 -96 276 34
rect 0 34 75 68
rect 109 34 276 68
rect 0 68 276 96
rect 0 992 276 1020
rect 0 1020 75 1054
rect 109 1020 276 1054
rect 0 1054 276 1184
<< labels >>
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 425 247 459 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 992 276 1184 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power bidirectional abutment
flabel metal1 s 0 -96 276 96 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel nwell s 29 1037 63 1071 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 29 17 63 51 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 1088
string GENERATOR beadline
string LEFclass CORE
string LEFsite beadline16
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 276 544
string MASKHINTS_PSDM 0 555 276 1088
<< end >>

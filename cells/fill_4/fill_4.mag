magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 406 1126
<< pwell >>
rect 0 0 368 319
<< metal1 >>
rect 0 -96 368 96
rect 0 992 368 1184
<< labels >>
flabel metal1 s 0 992 368 1184 0 FreeSans 200 0 0 0 VPWR
port 1 nsew power bidirectional abutment
flabel metal1 s 0 -96 368 96 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel nwell s 29 1037 63 1071 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 29 17 63 51 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 1088
string GENERATOR beadline
string LEFclass CORE SPACER
string LEFsite beadline16
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 368 544
string MASKHINTS_PSDM 0 555 368 1088
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 544 2430 1126
<< pwell >>
rect 0 0 2392 319
<< nmos >>
rect 675 151 705 319
rect 1043 151 1073 319
rect 1135 151 1165 319
rect 1503 151 1533 319
rect 1595 151 1625 319
rect 123 213 153 297
rect 215 213 245 297
rect 491 213 521 297
rect 859 213 889 297
rect 1319 213 1349 297
rect 1779 213 1809 297
rect 1871 213 1901 297
rect 1963 213 1993 297
rect 2055 213 2085 297
rect 2147 213 2177 297
rect 2239 213 2269 297
<< pmos >>
rect 123 580 153 690
rect 215 580 245 690
rect 491 580 521 690
rect 675 580 705 800
rect 859 580 889 690
rect 1043 580 1073 800
rect 1135 580 1165 800
rect 1319 580 1349 690
rect 1503 580 1533 800
rect 1595 580 1625 800
rect 1779 580 1809 690
rect 1871 580 1901 690
rect 1963 580 1993 690
rect 2055 580 2085 690
rect 2147 580 2177 690
rect 2239 580 2269 690
<< ndiff >>
rect 625 151 675 213
rect 705 151 755 213
rect 993 151 1043 213
rect 1073 151 1135 221
rect 1165 151 1215 213
rect 1453 151 1503 213
rect 1533 151 1595 221
rect 1625 151 1675 213
rect 63 213 123 221
rect 153 213 215 221
rect 245 213 305 221
rect 431 213 491 221
rect 521 213 675 221
rect 705 213 859 221
rect 889 213 1043 221
rect 1165 213 1319 221
rect 1349 213 1503 221
rect 1625 213 1779 221
rect 1809 213 1871 221
rect 1901 213 1963 221
rect 1993 213 2055 221
rect 2085 213 2147 221
rect 2177 213 2239 221
rect 2269 213 2329 221
rect 63 221 75 255
rect 109 221 123 255
rect 153 221 167 255
rect 201 221 215 255
rect 245 221 259 255
rect 293 221 305 255
rect 431 221 443 255
rect 477 221 491 255
rect 521 221 535 255
rect 569 221 675 255
rect 705 221 811 255
rect 845 221 859 255
rect 889 221 903 255
rect 937 221 1043 255
rect 1073 221 1087 255
rect 1121 221 1135 255
rect 1165 221 1271 255
rect 1305 221 1319 255
rect 1349 221 1363 255
rect 1397 221 1503 255
rect 1533 221 1547 255
rect 1581 221 1595 255
rect 1625 221 1731 255
rect 1765 221 1779 255
rect 1809 221 1823 255
rect 1857 221 1871 255
rect 1901 221 1915 255
rect 1949 221 1963 255
rect 1993 221 2007 255
rect 2041 221 2055 255
rect 2085 221 2099 255
rect 2133 221 2147 255
rect 2177 221 2191 255
rect 2225 221 2239 255
rect 2269 221 2283 255
rect 2317 221 2329 255
rect 63 255 123 297
rect 153 255 215 297
rect 245 255 305 297
rect 431 255 491 297
rect 521 255 675 297
rect 705 255 859 297
rect 889 255 1043 297
rect 1073 255 1135 319
rect 1165 255 1319 297
rect 1349 255 1503 297
rect 1533 255 1595 319
rect 1625 255 1779 297
rect 1809 255 1871 297
rect 1901 255 1963 297
rect 1993 255 2055 297
rect 2085 255 2147 297
rect 2177 255 2239 297
rect 2269 255 2329 297
rect 625 297 675 319
rect 705 297 755 319
rect 993 297 1043 319
rect 1165 297 1215 319
rect 1453 297 1503 319
rect 1625 297 1675 319
<< pdiff >>
rect 63 580 123 629
rect 153 580 215 629
rect 245 580 305 629
rect 431 580 491 629
rect 521 580 675 629
rect 705 580 859 629
rect 889 580 1043 629
rect 1073 580 1135 629
rect 1165 580 1319 629
rect 1349 580 1503 629
rect 1533 580 1595 629
rect 1625 580 1779 629
rect 1809 580 1871 629
rect 1901 580 1963 629
rect 1993 580 2055 629
rect 2085 580 2147 629
rect 2177 580 2239 629
rect 2269 580 2329 629
rect 63 629 75 663
rect 109 629 123 663
rect 153 629 167 663
rect 201 629 215 663
rect 245 629 259 663
rect 293 629 305 663
rect 431 629 443 663
rect 477 629 491 663
rect 521 629 535 663
rect 569 629 675 663
rect 705 629 811 663
rect 845 629 859 663
rect 889 629 903 663
rect 937 629 1043 663
rect 1073 629 1087 663
rect 1121 629 1135 663
rect 1165 629 1271 663
rect 1305 629 1319 663
rect 1349 629 1363 663
rect 1397 629 1503 663
rect 1533 629 1547 663
rect 1581 629 1595 663
rect 1625 629 1731 663
rect 1765 629 1779 663
rect 1809 629 1823 663
rect 1857 629 1871 663
rect 1901 629 1915 663
rect 1949 629 1963 663
rect 1993 629 2007 663
rect 2041 629 2055 663
rect 2085 629 2099 663
rect 2133 629 2147 663
rect 2177 629 2191 663
rect 2225 629 2239 663
rect 2269 629 2283 663
rect 2317 629 2329 663
rect 63 663 123 690
rect 153 663 215 690
rect 245 663 305 690
rect 431 663 491 690
rect 521 663 675 690
rect 705 663 859 690
rect 889 663 1043 690
rect 1073 663 1135 697
rect 1165 663 1319 690
rect 1349 663 1503 690
rect 1533 663 1595 697
rect 1625 663 1779 690
rect 1809 663 1871 690
rect 1901 663 1963 690
rect 1993 663 2055 690
rect 2085 663 2147 690
rect 2177 663 2239 690
rect 2269 663 2329 690
rect 625 690 675 800
rect 705 690 755 800
rect 993 690 1043 800
rect 1165 690 1215 800
rect 1453 690 1503 800
rect 1625 690 1675 800
rect 1073 697 1087 731
rect 1121 697 1135 731
rect 1533 697 1547 731
rect 1581 697 1595 731
rect 1073 731 1135 800
rect 1533 731 1595 800
<< ndiffc >>
rect 75 221 109 255
rect 167 221 201 255
rect 259 221 293 255
rect 443 221 477 255
rect 535 221 569 255
rect 811 221 845 255
rect 903 221 937 255
rect 1087 221 1121 255
rect 1271 221 1305 255
rect 1363 221 1397 255
rect 1547 221 1581 255
rect 1731 221 1765 255
rect 1823 221 1857 255
rect 1915 221 1949 255
rect 2007 221 2041 255
rect 2099 221 2133 255
rect 2191 221 2225 255
rect 2283 221 2317 255
<< pdiffc >>
rect 75 629 109 663
rect 167 629 201 663
rect 259 629 293 663
rect 443 629 477 663
rect 535 629 569 663
rect 811 629 845 663
rect 903 629 937 663
rect 1087 629 1121 663
rect 1271 629 1305 663
rect 1363 629 1397 663
rect 1547 629 1581 663
rect 1731 629 1765 663
rect 1823 629 1857 663
rect 1915 629 1949 663
rect 2007 629 2041 663
rect 2099 629 2133 663
rect 2191 629 2225 663
rect 2283 629 2317 663
rect 1087 697 1121 731
rect 1547 697 1581 731
<< poly >>
rect 2043 69 2097 85
rect 2043 85 2053 119
rect 2087 85 2097 119
rect 2043 119 2097 135
rect 675 125 705 151
rect 1043 125 1073 151
rect 1135 125 1165 151
rect 1503 125 1533 151
rect 1595 125 1625 151
rect 2055 135 2085 213
rect 123 187 153 213
rect 215 187 245 213
rect 491 187 521 213
rect 859 187 889 213
rect 1319 187 1349 213
rect 1779 187 1809 213
rect 1871 187 1901 213
rect 1963 187 1993 213
rect 2147 187 2177 213
rect 2239 187 2269 213
rect 123 297 153 341
rect 215 297 245 477
rect 491 297 521 341
rect 859 297 889 341
rect 1319 297 1349 477
rect 1779 297 1809 341
rect 1871 297 1901 477
rect 1963 297 1993 341
rect 2055 297 2085 580
rect 2147 297 2177 341
rect 2239 297 2269 477
rect 675 319 705 477
rect 1043 319 1073 477
rect 1135 319 1165 341
rect 1503 319 1533 341
rect 1595 319 1625 477
rect 111 341 165 357
rect 479 341 533 357
rect 847 341 901 357
rect 1123 341 1177 357
rect 1491 341 1545 357
rect 1767 341 1821 357
rect 1951 341 2005 357
rect 2135 341 2189 357
rect 111 357 121 391
rect 155 357 165 391
rect 479 357 489 391
rect 523 357 533 391
rect 847 357 857 391
rect 891 357 901 391
rect 1123 357 1133 391
rect 1167 357 1177 391
rect 1491 357 1501 391
rect 1535 357 1545 391
rect 1767 357 1777 391
rect 1811 357 1821 391
rect 1951 357 1961 391
rect 1995 357 2005 391
rect 2135 357 2145 391
rect 2179 357 2189 391
rect 111 391 165 407
rect 479 391 533 407
rect 847 391 901 407
rect 1123 391 1177 407
rect 1491 391 1545 407
rect 1767 391 1821 407
rect 1951 391 2005 407
rect 2135 391 2189 407
rect 123 407 153 580
rect 491 407 521 580
rect 859 407 889 580
rect 1135 407 1165 580
rect 1503 407 1533 580
rect 1779 407 1809 580
rect 1963 407 1993 580
rect 2147 407 2177 580
rect 203 477 257 493
rect 663 477 717 493
rect 1031 477 1085 493
rect 1307 477 1361 493
rect 1583 477 1637 493
rect 1859 477 1913 493
rect 2227 477 2281 493
rect 203 493 213 527
rect 247 493 257 527
rect 663 493 673 527
rect 707 493 717 527
rect 1031 493 1041 527
rect 1075 493 1085 527
rect 1307 493 1317 527
rect 1351 493 1361 527
rect 1583 493 1593 527
rect 1627 493 1637 527
rect 1859 493 1869 527
rect 1903 493 1913 527
rect 2227 493 2237 527
rect 2271 493 2281 527
rect 203 527 257 543
rect 663 527 717 543
rect 1031 527 1085 543
rect 1307 527 1361 543
rect 1583 527 1637 543
rect 1859 527 1913 543
rect 2227 527 2281 543
rect 215 543 245 580
rect 675 543 705 580
rect 1043 543 1073 580
rect 1319 543 1349 580
rect 1595 543 1625 580
rect 1871 543 1901 580
rect 2239 543 2269 580
rect 123 690 153 716
rect 215 690 245 716
rect 491 690 521 716
rect 859 690 889 716
rect 1319 690 1349 716
rect 1779 690 1809 716
rect 1871 690 1901 716
rect 1963 690 1993 716
rect 2055 690 2085 716
rect 2147 690 2177 716
rect 2239 690 2269 716
rect 675 800 705 826
rect 1043 800 1073 826
rect 1135 800 1165 826
rect 1503 800 1533 826
rect 1595 800 1625 826
<< polycont >>
rect 2053 85 2087 119
rect 121 357 155 391
rect 489 357 523 391
rect 857 357 891 391
rect 1133 357 1167 391
rect 1501 357 1535 391
rect 1777 357 1811 391
rect 1961 357 1995 391
rect 2145 357 2179 391
rect 213 493 247 527
rect 673 493 707 527
rect 1041 493 1075 527
rect 1317 493 1351 527
rect 1593 493 1627 527
rect 1869 493 1903 527
rect 2237 493 2271 527
<< locali >>
rect 167 68 201 221
rect 535 68 569 153
rect 1547 68 1581 221
rect 2053 68 2087 85
rect 2191 68 2225 221
rect 2037 85 2053 119
rect 2087 85 2103 119
rect 535 187 569 221
rect 811 187 845 221
rect 1271 187 1305 221
rect 1363 187 1397 221
rect 1731 187 1765 221
rect 2007 187 2041 221
rect 75 205 109 221
rect 259 205 293 221
rect 443 205 477 221
rect 903 205 937 221
rect 1087 205 1121 221
rect 1823 205 1857 221
rect 1915 205 1949 221
rect 2099 205 2133 221
rect 2283 205 2317 221
rect 937 221 949 255
rect 75 255 109 289
rect 167 255 201 271
rect 259 255 293 289
rect 443 255 477 289
rect 535 255 569 271
rect 811 255 845 289
rect 903 255 937 271
rect 1087 255 1121 289
rect 1271 255 1305 271
rect 1363 255 1397 357
rect 1455 255 1489 357
rect 1547 255 1581 271
rect 1731 255 1765 271
rect 1823 255 1857 289
rect 1915 255 1949 289
rect 2007 255 2041 271
rect 2099 255 2133 289
rect 2191 255 2225 271
rect 2283 255 2317 357
rect 29 289 109 323
rect 351 289 477 323
rect 719 289 845 323
rect 29 323 63 613
rect 259 323 293 425
rect 351 323 385 357
rect 719 323 753 425
rect 1639 323 1673 493
rect 105 357 121 391
rect 155 357 171 391
rect 477 357 489 391
rect 523 357 539 391
rect 845 357 857 391
rect 891 357 907 391
rect 1117 357 1133 391
rect 1167 357 1183 391
rect 1225 357 1397 391
rect 1455 357 1501 391
rect 1535 357 1551 391
rect 1765 357 1777 391
rect 1811 357 1827 391
rect 1945 357 1961 391
rect 1995 357 2041 391
rect 2129 357 2145 391
rect 2179 357 2363 391
rect 121 391 155 425
rect 1133 391 1167 425
rect 1225 391 1259 613
rect 1455 391 1489 697
rect 2007 391 2041 493
rect 2329 391 2363 613
rect 259 425 339 459
rect 719 425 799 459
rect 305 459 339 613
rect 765 459 799 613
rect 1041 459 1075 493
rect 1317 459 1351 493
rect 2237 459 2271 493
rect 581 477 615 493
rect 197 493 213 527
rect 247 493 263 527
rect 581 493 673 527
rect 707 493 723 527
rect 995 493 1041 527
rect 1075 493 1091 527
rect 1301 493 1317 527
rect 1351 493 1367 527
rect 1577 493 1593 527
rect 1627 493 1673 527
rect 1857 493 1869 527
rect 1903 493 1919 527
rect 2221 493 2237 527
rect 2271 493 2287 527
rect 581 527 615 543
rect 995 527 1029 833
rect 1639 527 1673 561
rect 443 595 477 629
rect 1915 595 1949 629
rect 2099 595 2133 629
rect 29 613 109 629
rect 167 613 201 629
rect 259 613 339 629
rect 535 613 569 629
rect 765 613 845 629
rect 903 613 937 629
rect 1087 613 1121 629
rect 1225 613 1305 629
rect 1363 613 1397 629
rect 1547 613 1581 629
rect 1731 613 1765 629
rect 1823 613 1857 629
rect 2007 613 2041 629
rect 2191 613 2225 629
rect 2283 613 2363 629
rect 29 629 75 663
rect 293 629 305 663
rect 765 629 811 663
rect 845 629 903 663
rect 1225 629 1271 663
rect 1305 629 1363 663
rect 1765 629 1823 663
rect 2041 629 2099 663
rect 2317 629 2363 663
rect 75 663 109 679
rect 167 663 201 1020
rect 259 663 293 679
rect 443 663 477 679
rect 535 663 569 1020
rect 811 663 845 679
rect 903 663 937 679
rect 1087 663 1121 697
rect 1271 663 1305 679
rect 1363 663 1397 679
rect 1547 663 1581 697
rect 1731 663 1765 697
rect 1823 663 1857 679
rect 1915 663 1949 679
rect 2007 663 2041 679
rect 2099 663 2133 679
rect 2191 663 2225 1020
rect 2283 663 2317 697
rect 1121 697 1133 731
rect 1087 731 1121 747
rect 1547 731 1581 1020
<< viali >>
rect 167 34 201 68
rect 535 34 569 68
rect 1547 34 1581 68
rect 2053 34 2087 68
rect 2191 34 2225 68
rect 535 153 569 187
rect 811 153 845 187
rect 1271 153 1305 187
rect 1363 153 1397 187
rect 1731 153 1765 187
rect 2007 153 2041 187
rect 949 221 983 255
rect 1455 221 1489 255
rect 259 289 293 323
rect 1087 289 1121 323
rect 1639 289 1673 323
rect 1823 289 1857 323
rect 1915 289 1949 323
rect 2099 289 2133 323
rect 351 357 385 391
rect 443 357 477 391
rect 811 357 845 391
rect 1731 357 1765 391
rect 121 425 155 459
rect 1041 425 1075 459
rect 1133 425 1167 459
rect 1317 425 1351 459
rect 2237 425 2271 459
rect 1823 493 1857 527
rect 2007 493 2041 527
rect 443 561 477 595
rect 1639 561 1673 595
rect 1915 561 1949 595
rect 2099 561 2133 595
rect 305 629 339 663
rect 1133 697 1167 731
rect 1455 697 1489 731
rect 1731 697 1765 731
rect 2283 697 2317 731
rect 995 833 1029 867
rect 167 1020 201 1054
rect 535 1020 569 1054
rect 1547 1020 1581 1054
rect 2191 1020 2225 1054
<< metal1 >>
rect 0 -96 2392 34
rect 0 34 167 68
rect 201 34 535 68
rect 569 34 1547 68
rect 1581 34 2053 68
rect 2087 34 2191 68
rect 2225 34 2392 68
rect 0 68 2392 96
rect 523 147 581 153
rect 799 147 857 153
rect 1259 147 1317 153
rect 1351 147 1409 153
rect 1719 147 1777 153
rect 1995 147 2053 153
rect 523 153 535 187
rect 569 153 581 187
rect 799 153 811 187
rect 845 153 857 156
rect 1259 153 1271 156
rect 1305 153 1317 187
rect 1351 153 1363 187
rect 1397 153 1409 187
rect 1719 153 1731 156
rect 1765 153 1777 156
rect 1995 153 2007 156
rect 2041 153 2053 187
rect 845 156 1271 184
rect 1458 156 1731 184
rect 1765 156 2007 184
rect 845 184 857 187
rect 1259 184 1271 187
rect 1458 184 1486 215
rect 1719 184 1731 187
rect 1765 184 1777 187
rect 1995 184 2007 187
rect 523 187 581 193
rect 799 187 857 193
rect 1259 187 1317 193
rect 1351 187 1409 193
rect 1719 187 1777 193
rect 1995 187 2053 193
rect 538 193 566 360
rect 1366 193 1394 224
rect 937 215 995 221
rect 1443 215 1501 221
rect 937 221 949 255
rect 983 221 995 224
rect 1443 221 1455 255
rect 1489 221 1501 255
rect 983 224 1394 252
rect 1826 224 2038 252
rect 983 252 995 255
rect 1826 252 1854 283
rect 2010 252 2038 292
rect 937 255 995 261
rect 1443 255 1501 261
rect 247 283 305 289
rect 1075 283 1133 289
rect 1627 283 1685 289
rect 1811 283 1869 289
rect 1903 283 1961 289
rect 2087 283 2145 289
rect 247 289 259 323
rect 293 289 305 292
rect 1075 289 1087 323
rect 1121 289 1133 292
rect 1627 289 1639 292
rect 1673 289 1685 323
rect 1811 289 1823 323
rect 1857 289 1869 323
rect 1903 289 1915 323
rect 1949 289 1961 323
rect 2087 289 2099 292
rect 2133 289 2145 292
rect 293 292 474 320
rect 1121 292 1639 320
rect 2010 292 2099 320
rect 2133 292 2360 320
rect 293 320 305 323
rect 446 320 474 351
rect 1121 320 1133 323
rect 1627 320 1639 323
rect 2087 320 2099 323
rect 2133 320 2145 323
rect 2332 320 2360 496
rect 247 323 305 329
rect 1075 323 1133 329
rect 1627 323 1685 329
rect 1811 323 1869 329
rect 1903 323 1961 329
rect 2087 323 2145 329
rect 1918 329 1946 428
rect 339 351 397 357
rect 431 351 489 357
rect 799 351 857 357
rect 1719 351 1777 357
rect 339 357 351 391
rect 385 357 397 391
rect 431 357 443 391
rect 477 357 489 391
rect 799 357 811 360
rect 845 357 857 360
rect 1719 357 1731 360
rect 1765 357 1777 391
rect 538 360 811 388
rect 845 360 1731 388
rect 799 388 811 391
rect 845 388 857 391
rect 1320 388 1348 419
rect 1719 388 1731 391
rect 339 391 397 397
rect 431 391 489 397
rect 799 391 857 397
rect 1719 391 1777 397
rect 354 397 382 428
rect 109 419 167 425
rect 1029 419 1087 425
rect 1121 419 1179 425
rect 1305 419 1363 425
rect 2225 419 2283 425
rect 109 425 121 459
rect 155 425 167 459
rect 1029 425 1041 428
rect 1075 425 1087 459
rect 1121 425 1133 459
rect 1167 425 1179 459
rect 1305 425 1317 459
rect 1351 425 1363 459
rect 2225 425 2237 428
rect 2271 425 2283 459
rect 354 428 474 456
rect 952 428 1041 456
rect 1918 428 2237 456
rect 446 456 474 555
rect 952 456 980 564
rect 1029 456 1041 459
rect 1918 456 1946 555
rect 2225 456 2237 459
rect 109 459 167 465
rect 1029 459 1087 465
rect 1121 459 1179 465
rect 1305 459 1363 465
rect 2225 459 2283 465
rect 124 465 152 904
rect 1136 465 1164 496
rect 1811 487 1869 493
rect 1995 487 2053 493
rect 1811 493 1823 527
rect 1857 493 1869 527
rect 1995 493 2007 527
rect 2041 493 2053 527
rect 1044 496 1164 524
rect 2240 496 2360 524
rect 1044 524 1072 632
rect 2240 524 2268 564
rect 1811 527 1869 533
rect 1995 527 2053 533
rect 1826 533 1854 768
rect 2010 533 2038 836
rect 431 555 489 561
rect 1627 555 1685 561
rect 1903 555 1961 561
rect 2087 555 2145 561
rect 431 561 443 595
rect 477 561 489 564
rect 1627 561 1639 564
rect 1673 561 1685 595
rect 1903 561 1915 595
rect 1949 561 1961 595
rect 2087 561 2099 595
rect 2133 561 2145 564
rect 477 564 980 592
rect 1596 564 1639 595
rect 2133 564 2268 592
rect 477 592 489 595
rect 2133 592 2145 595
rect 431 595 489 601
rect 1596 595 1685 601
rect 1903 595 1961 601
rect 2087 595 2145 601
rect 1596 601 1624 632
rect 293 623 351 629
rect 293 629 305 663
rect 339 629 351 632
rect 339 632 1072 660
rect 1136 632 1624 660
rect 339 660 351 663
rect 1044 660 1072 768
rect 1136 660 1164 691
rect 293 663 351 669
rect 1121 691 1179 697
rect 1443 691 1501 697
rect 1719 691 1777 697
rect 2271 691 2329 697
rect 1121 697 1133 731
rect 1167 697 1179 731
rect 1443 697 1455 731
rect 1489 697 1501 700
rect 1719 697 1731 700
rect 1765 697 1777 731
rect 2271 697 2283 700
rect 2317 697 2329 731
rect 1489 700 1731 728
rect 2240 700 2283 731
rect 1489 728 1501 731
rect 1719 728 1731 731
rect 1121 731 1179 737
rect 1443 731 1501 737
rect 1719 731 1777 737
rect 2240 731 2329 737
rect 2240 737 2268 768
rect 1044 768 1854 796
rect 2102 768 2268 796
rect 2102 796 2130 904
rect 983 827 1041 833
rect 983 833 995 867
rect 1029 833 1041 836
rect 1029 836 2038 864
rect 1029 864 1041 867
rect 983 867 1041 873
rect 124 904 2130 932
rect 0 992 2392 1020
rect 0 1020 167 1054
rect 201 1020 535 1054
rect 569 1020 1547 1054
rect 1581 1020 2191 1054
rect 2225 1020 2392 1054
rect 0 1054 2392 1184
<< labels >>
flabel locali s 213 493 247 527 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 581 493 615 527 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 29 425 63 459 0 FreeSans 200 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 0 992 2392 1184 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel metal1 s 0 -96 2392 96 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel nwell s 29 1037 63 1071 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 29 17 63 51 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2392 1088
string GENERATOR beadline
string LEFclass CORE
string LEFsite beadline16
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 2392 544
string MASKHINTS_PSDM 0 555 2392 1088
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 29 -17 63 17
<< nmos >>
rect 109 47 139 131
rect 220 47 250 131
rect 356 47 386 131
rect 675 47 705 131
rect 859 47 889 131
rect 1178 47 1208 131
rect 1314 47 1344 131
rect 1425 47 1455 131
<< pmoshvt >>
rect 109 297 139 425
rect 220 297 250 381
rect 356 297 386 381
rect 675 297 705 425
rect 859 297 889 425
rect 1178 297 1208 381
rect 1314 297 1344 381
rect 1425 297 1455 425
<< ndiff >>
rect 27 47 109 131
rect 139 47 192 131
rect 192 47 220 131
rect 250 47 303 131
rect 303 47 356 131
rect 386 47 468 131
rect 522 47 675 131
rect 705 47 782 131
rect 782 47 859 131
rect 889 47 1042 131
rect 1096 47 1178 131
rect 1208 47 1261 131
rect 1261 47 1314 131
rect 1344 47 1372 131
rect 1372 47 1425 131
rect 1455 47 1537 131
<< pdiff >>
rect 27 297 109 425
rect 139 297 192 425
rect 192 297 220 381
rect 250 297 303 381
rect 303 297 356 381
rect 386 297 551 381
rect 551 297 675 425
rect 705 297 782 425
rect 782 297 859 425
rect 889 297 1013 425
rect 1013 297 1178 381
rect 1208 297 1261 381
rect 1261 297 1314 381
rect 1344 297 1372 381
rect 1372 297 1425 425
rect 1455 297 1537 425
<< ndiffc >>
rect 39 67 73 101
rect 175 67 209 101
rect 422 67 456 101
rect 534 67 568 101
rect 765 67 799 101
rect 996 67 1030 101
rect 1108 67 1142 101
rect 1355 67 1389 101
rect 1491 67 1525 101
<< pdiffc >>
rect 39 316 73 350
rect 175 316 209 350
rect 286 316 320 350
rect 534 316 568 350
rect 765 316 799 350
rect 996 316 1030 350
rect 1244 316 1278 350
rect 1355 316 1389 350
rect 1491 316 1525 350
<< poly >>
rect 109 21 139 47
rect 109 131 139 297
rect 109 425 139 451
rect 97 200 151 266
rect 220 21 250 47
rect 220 131 250 297
rect 220 381 250 407
rect 208 200 262 266
rect 356 21 386 47
rect 356 131 386 297
rect 356 381 386 407
rect 344 200 398 266
rect 675 21 705 47
rect 675 131 705 297
rect 675 425 705 451
rect 663 200 717 266
rect 859 21 889 47
rect 859 131 889 297
rect 859 425 889 451
rect 847 200 901 266
rect 1178 21 1208 47
rect 1178 131 1208 297
rect 1178 381 1208 407
rect 1166 200 1220 266
rect 1314 21 1344 47
rect 1314 131 1344 297
rect 1314 381 1344 407
rect 1302 200 1356 266
rect 1425 21 1455 47
rect 1425 131 1455 297
rect 1425 425 1455 451
rect 1413 200 1467 266
rect 663 200 901 266
<< polycont >>
rect 107 216 141 250
rect 218 216 252 250
rect 354 216 388 250
rect 673 216 707 250
rect 857 216 891 250
rect 1176 216 1210 250
rect 1312 216 1346 250
rect 1423 216 1457 250
<< locali >>
rect 107 200 141 338
rect 218 200 252 266
rect 354 156 388 266
rect 673 200 707 412
rect 857 200 891 412
rect 1176 200 1210 338
rect 1312 200 1346 266
rect 1423 156 1457 266
rect 39 51 73 366
rect 175 0 209 117
rect 175 300 209 544
rect 286 300 320 366
rect 422 51 456 338
rect 534 0 568 117
rect 534 300 568 544
rect 765 51 799 366
rect 996 0 1030 117
rect 996 300 1030 544
rect 1108 51 1142 190
rect 1244 156 1278 366
rect 1355 0 1389 117
rect 1355 300 1389 544
rect 1491 51 1525 366
rect 29 67 73 350
rect 1491 67 1535 350
rect 490 200 524 266
rect 1040 200 1074 266
rect 0 -17 1564 17
rect 0 527 1564 561
<< viali >>
rect 107 304 141 338
rect 1176 304 1210 338
rect 286 304 320 338
rect 422 304 456 338
rect 218 230 252 264
rect 1312 230 1346 264
rect 765 230 799 264
rect 490 230 524 264
rect 1040 230 1074 264
rect 354 156 388 190
rect 1423 156 1457 190
rect 1108 156 1142 190
rect 1244 156 1278 190
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1501 -17 1535 17
rect 1501 527 1535 561
<< metal1 >>
rect 95 298 1222 344
rect 206 224 1358 270
rect 342 150 1469 196
rect 0 -48 1564 48
rect 0 496 1564 592
<< labels >>
flabel locali s 673 357 707 391 0 FreeSans 200 0 0 0 RST
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 Q
port 6 nsew signal output
flabel locali s 422 67 456 101 0 FreeSans 200 0 0 0 a
flabel locali s 1108 67 1142 101 0 FreeSans 200 0 0 0 b
flabel locali s 765 67 799 101 0 FreeSans 200 0 0 0 rstb
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string generator cells/lv/draw_pufbit_1.py
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2430 582
<< pwell >>
rect 29 -17 63 17
<< nmos >>
rect 109 47 139 131
rect 261 47 291 131
rect 537 47 567 131
rect 679 47 709 131
rect 911 47 941 131
rect 1103 47 1133 131
rect 1239 47 1269 131
rect 1375 47 1405 131
rect 1607 47 1637 131
rect 1799 47 1829 131
rect 1935 47 1965 131
rect 2215 47 2245 177
<< pmoshvt >>
rect 109 297 139 425
rect 261 297 291 425
rect 537 297 567 381
rect 775 297 805 381
rect 1007 297 1037 381
rect 1103 297 1133 381
rect 1239 297 1269 425
rect 1471 297 1501 381
rect 1703 297 1733 381
rect 1799 297 1829 381
rect 1935 297 1965 425
rect 2215 297 2245 497
<< ndiff >>
rect 27 47 109 131
rect 139 47 167 131
rect 167 47 261 131
rect 291 47 419 131
rect 473 47 537 131
rect 567 47 623 131
rect 623 47 679 131
rect 709 47 858 131
rect 858 47 911 131
rect 941 47 1022 131
rect 1022 47 1103 131
rect 1133 47 1186 131
rect 1186 47 1239 131
rect 1269 47 1322 131
rect 1322 47 1375 131
rect 1405 47 1554 131
rect 1554 47 1607 131
rect 1637 47 1718 131
rect 1718 47 1799 131
rect 1829 47 1882 131
rect 1882 47 1935 131
rect 1965 47 2047 131
rect 2133 47 2215 177
rect 2245 47 2327 177
<< pdiff >>
rect 27 297 109 425
rect 139 297 167 425
rect 167 297 261 425
rect 291 297 419 425
rect 473 297 537 381
rect 567 297 671 381
rect 671 297 775 381
rect 805 297 858 381
rect 858 297 1007 381
rect 1037 297 1070 381
rect 1070 297 1103 381
rect 1133 297 1186 381
rect 1186 297 1239 425
rect 1269 297 1322 425
rect 1322 297 1471 381
rect 1501 297 1554 381
rect 1554 297 1703 381
rect 1733 297 1766 381
rect 1766 297 1799 381
rect 1829 297 1882 381
rect 1882 297 1935 425
rect 1965 297 2047 425
rect 2133 297 2215 497
rect 2245 297 2327 497
<< ndiffc >>
rect 39 67 73 101
rect 150 67 184 101
rect 373 67 407 101
rect 485 67 519 101
rect 841 67 875 101
rect 1169 67 1203 101
rect 1305 67 1339 101
rect 1537 67 1571 101
rect 1865 67 1899 101
rect 2001 67 2035 101
rect 2145 67 2179 101
rect 2145 135 2179 169
rect 2281 67 2315 101
<< pdiffc >>
rect 39 316 73 350
rect 150 316 184 350
rect 373 316 407 350
rect 485 316 519 350
rect 841 316 875 350
rect 1169 316 1203 350
rect 1305 316 1339 350
rect 1537 316 1571 350
rect 1865 316 1899 350
rect 2001 316 2035 350
rect 2145 316 2179 350
rect 2145 384 2179 418
rect 2281 316 2315 350
rect 2281 384 2315 418
<< poly >>
rect 109 21 139 47
rect 109 131 139 297
rect 109 425 139 451
rect 97 200 151 266
rect 261 21 291 47
rect 261 131 291 297
rect 261 425 291 451
rect 261 200 349 266
rect 537 21 567 47
rect 537 131 567 297
rect 537 381 567 407
rect 537 200 625 266
rect 679 21 709 47
rect 679 131 709 266
rect 667 200 721 266
rect 775 200 805 297
rect 775 381 805 407
rect 763 200 817 266
rect 911 21 941 47
rect 911 131 941 266
rect 899 200 953 266
rect 1007 200 1037 297
rect 1007 381 1037 407
rect 995 200 1049 266
rect 1103 21 1133 47
rect 1103 131 1133 297
rect 1103 381 1133 407
rect 1091 200 1145 266
rect 1239 21 1269 47
rect 1239 131 1269 297
rect 1239 425 1269 451
rect 1227 200 1281 266
rect 1375 21 1405 47
rect 1375 131 1405 266
rect 1363 200 1417 266
rect 1471 200 1501 297
rect 1471 381 1501 407
rect 1459 200 1513 266
rect 1607 21 1637 47
rect 1607 131 1637 266
rect 1595 200 1649 266
rect 1703 200 1733 297
rect 1703 381 1733 407
rect 1691 200 1745 266
rect 1799 21 1829 47
rect 1799 131 1829 297
rect 1799 381 1829 407
rect 1787 200 1841 266
rect 1935 21 1965 47
rect 1935 131 1965 297
rect 1935 425 1965 451
rect 1923 200 1977 266
rect 2215 21 2245 47
rect 2215 177 2245 297
rect 2215 497 2245 523
rect 2203 200 2257 266
<< polycont >>
rect 107 216 141 250
rect 305 216 339 250
rect 581 216 615 250
rect 677 216 711 250
rect 773 216 807 250
rect 909 216 943 250
rect 1005 216 1039 250
rect 1101 216 1135 250
rect 1237 216 1271 250
rect 1373 216 1407 250
rect 1469 216 1503 250
rect 1605 216 1639 250
rect 1701 216 1735 250
rect 1797 216 1831 250
rect 1933 216 1967 250
rect 2213 216 2247 250
<< locali >>
rect 107 200 141 266
rect 305 200 339 412
rect 581 200 615 412
rect 677 200 711 266
rect 773 156 807 266
rect 909 156 943 266
rect 1005 200 1039 266
rect 1101 200 1135 412
rect 1237 200 1271 338
rect 1373 156 1407 266
rect 1469 200 1503 266
rect 1605 200 1639 266
rect 1701 156 1735 266
rect 1797 200 1831 412
rect 1933 200 1967 338
rect 2213 200 2247 412
rect 39 51 73 366
rect 150 0 184 117
rect 150 300 184 544
rect 373 51 407 366
rect 485 0 519 117
rect 485 300 519 544
rect 841 51 875 366
rect 1169 0 1203 117
rect 1169 300 1203 544
rect 1305 51 1339 412
rect 1537 51 1571 366
rect 1865 0 1899 117
rect 1865 300 1899 544
rect 2001 51 2035 412
rect 2145 51 2179 434
rect 2281 0 2315 117
rect 2281 300 2315 544
rect 0 -17 2392 17
rect 0 527 2392 561
<< viali >>
rect 107 230 141 264
rect 677 230 711 264
rect 1005 230 1039 264
rect 1469 230 1503 264
rect 1605 230 1639 264
rect 373 230 407 264
rect 773 156 807 190
rect 909 156 943 190
rect 1373 156 1407 190
rect 1701 156 1735 190
rect 39 156 73 190
rect 1101 378 1135 412
rect 1305 378 1339 412
rect 1237 304 1271 338
rect 841 304 875 338
rect 1797 378 1831 412
rect 2213 378 2247 412
rect 2001 378 2035 412
rect 1933 304 1967 338
rect 1537 304 1571 338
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
rect 1593 -17 1627 17
rect 1593 527 1627 561
rect 1685 -17 1719 17
rect 1685 527 1719 561
rect 1777 -17 1811 17
rect 1777 527 1811 561
rect 1869 -17 1903 17
rect 1869 527 1903 561
rect 1961 -17 1995 17
rect 1961 527 1995 561
rect 2053 -17 2087 17
rect 2053 527 2087 561
rect 2145 -17 2179 17
rect 2145 527 2179 561
rect 2237 -17 2271 17
rect 2237 527 2271 561
rect 2329 -17 2363 17
rect 2329 527 2363 561
<< metal1 >>
rect 95 224 1651 270
rect 27 150 1747 196
rect 1089 372 1351 418
rect 829 298 1283 344
rect 1785 372 2259 418
rect 1525 298 1979 344
rect 0 -48 2392 48
rect 0 496 2392 592
<< labels >>
flabel locali s 305 357 339 391 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 581 357 615 391 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 2145 221 2179 255 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2392 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string generator tests/cases/retarget/make_cases.py; tgff_1 unchanged, whose pins the one-pass columns cycle
<< end >>

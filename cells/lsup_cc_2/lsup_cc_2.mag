magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 855 827
rect 80 798 280 818
rect 1140 264 1548 556
<< pwell >>
rect 80 20 1060 40
rect 80 1048 1760 1068
<< ndiff >>
rect 30 54 90 138
rect 190 54 250 138
rect 239 957 299 1041
rect 250 54 260 138
rect 260 54 320 138
rect 350 54 410 138
rect 399 957 459 1041
rect 559 957 619 1041
rect 579 54 639 184
rect 669 54 729 184
rect 719 957 779 1041
rect 759 54 819 184
rect 879 54 939 138
rect 879 957 939 1041
rect 969 54 1029 138
rect 1176 54 1236 138
rect 1306 54 1366 138
rect 1436 54 1496 138
<< pdiff >>
rect 30 297 90 465
rect 30 652 90 736
rect 190 297 255 381
rect 190 381 240 465
rect 190 652 255 736
rect 195 297 255 381
rect 285 297 345 381
rect 285 652 345 736
rect 399 303 459 403
rect 399 652 459 736
rect 489 303 549 403
rect 489 652 549 736
rect 579 303 639 403
rect 649 652 709 736
rect 669 303 729 403
rect 759 303 819 403
rect 1176 300 1236 384
rect 1306 300 1366 384
rect 1436 300 1496 384
<< nsubdiff >>
rect 1452 438 1512 520
<< ndiffc >>
rect 43 79 77 113
rect 203 79 237 113
rect 252 982 286 1016
rect 273 79 307 113
rect 363 79 397 113
rect 412 982 446 1016
rect 572 982 606 1016
rect 592 68 626 102
rect 592 136 626 170
rect 682 68 716 102
rect 682 136 716 170
rect 732 982 766 1016
rect 772 68 806 102
rect 772 136 806 170
rect 892 79 926 113
rect 892 982 926 1016
rect 982 79 1016 113
rect 1189 79 1223 113
rect 1319 79 1353 113
rect 1449 79 1483 113
<< pdiffc >>
rect 43 330 77 364
rect 43 398 77 432
rect 43 677 77 711
rect 203 330 237 364
rect 205 677 239 711
rect 298 322 332 356
rect 298 677 332 711
rect 412 336 446 370
rect 412 677 446 711
rect 502 336 536 370
rect 502 677 536 711
rect 592 336 626 370
rect 662 677 696 711
rect 682 336 716 370
rect 772 336 806 370
rect 1189 325 1223 359
rect 1319 325 1353 359
rect 1449 325 1483 359
<< nsubdiffcont >>
rect 1465 462 1499 496
<< nmos >>
rect 320 54 350 138
rect 639 54 669 184
rect 729 54 759 184
rect 939 54 969 138
<< pmos >>
rect 90 297 190 465
rect 90 652 190 736
rect 255 297 285 381
rect 255 652 285 736
rect 459 303 489 403
rect 459 652 489 736
rect 549 303 579 403
rect 549 652 649 736
rect 639 303 669 403
rect 729 303 759 403
<< nmoslvt >>
rect 90 54 190 138
rect 299 957 399 1041
rect 459 957 559 1041
rect 619 957 719 1041
rect 779 957 879 1041
rect 1236 54 1306 138
rect 1366 54 1436 138
<< pmoslvt >>
rect 1236 300 1306 384
rect 1366 300 1436 384
<< poly >>
rect 90 28 190 54
rect 90 138 190 164
rect 90 138 190 224
rect 90 271 190 297
rect 90 465 190 652
rect 90 626 190 652
rect 90 736 190 762
rect 141 170 207 224
rect 236 871 559 925
rect 237 773 303 827
rect 255 240 285 652
rect 255 240 350 270
rect 255 271 285 297
rect 255 381 285 407
rect 255 626 285 652
rect 255 736 285 762
rect 255 736 285 800
rect 299 925 399 931
rect 299 931 399 957
rect 299 1041 399 1067
rect 320 28 350 54
rect 320 138 350 164
rect 320 138 350 270
rect 402 212 489 266
rect 441 561 507 615
rect 459 239 489 303
rect 459 277 489 303
rect 459 403 489 429
rect 459 418 759 448
rect 459 588 489 652
rect 459 626 489 652
rect 459 736 489 762
rect 459 925 559 931
rect 459 931 559 957
rect 459 1041 559 1067
rect 549 277 579 303
rect 549 403 579 429
rect 549 493 649 652
rect 549 626 649 652
rect 549 736 649 762
rect 619 871 942 925
rect 619 925 719 931
rect 619 931 719 957
rect 619 1041 719 1067
rect 639 28 669 54
rect 639 184 669 210
rect 639 184 669 303
rect 639 277 669 303
rect 639 403 669 429
rect 729 28 759 54
rect 729 184 759 210
rect 729 184 759 303
rect 729 277 759 303
rect 729 403 759 429
rect 779 925 879 931
rect 779 931 879 957
rect 779 1041 879 1067
rect 921 170 987 224
rect 939 28 969 54
rect 939 138 969 164
rect 939 164 969 170
rect 1173 421 1436 475
rect 1236 28 1306 54
rect 1236 138 1306 164
rect 1236 138 1306 300
rect 1236 274 1306 300
rect 1236 384 1306 410
rect 1236 384 1306 448
rect 1366 28 1436 54
rect 1366 138 1436 164
rect 1366 138 1436 300
rect 1366 274 1436 300
rect 1366 384 1436 410
rect 1366 384 1436 448
<< polycont >>
rect 123 512 157 546
rect 157 180 191 214
rect 252 881 286 915
rect 253 783 287 817
rect 418 222 452 256
rect 457 571 491 605
rect 582 503 616 537
rect 892 881 926 915
rect 937 180 971 214
rect 1189 431 1223 465
<< locali >>
rect 0 -17 1840 17
rect 0 1071 1840 1105
rect 43 63 77 129
rect 43 63 77 529
rect 43 314 77 448
rect 43 512 310 546
rect 43 661 77 727
rect 43 677 77 711
rect 141 180 207 214
rect 141 180 207 221
rect 203 0 237 129
rect 203 63 237 129
rect 203 314 237 380
rect 203 330 237 364
rect 205 661 239 727
rect 236 881 302 915
rect 237 783 303 817
rect 252 881 286 915
rect 252 959 286 968
rect 252 959 286 993
rect 252 966 286 1032
rect 270 503 632 537
rect 270 783 446 817
rect 273 0 307 129
rect 273 63 307 129
rect 298 222 332 372
rect 298 222 435 256
rect 298 306 332 372
rect 298 580 332 661
rect 298 580 474 614
rect 298 661 332 727
rect 298 677 332 711
rect 363 63 397 129
rect 363 63 397 256
rect 402 222 468 256
rect 412 320 446 386
rect 412 336 446 370
rect 412 661 446 727
rect 412 727 446 966
rect 412 966 446 1032
rect 441 571 507 605
rect 489 323 523 357
rect 502 222 536 386
rect 502 222 716 256
rect 502 320 536 386
rect 502 661 536 727
rect 572 959 606 968
rect 572 959 606 993
rect 572 966 606 1032
rect 592 0 626 186
rect 592 52 626 186
rect 592 320 626 386
rect 592 336 626 370
rect 662 661 696 727
rect 662 677 696 711
rect 682 52 716 186
rect 682 52 716 256
rect 682 52 716 386
rect 682 320 716 386
rect 732 813 766 847
rect 732 813 766 966
rect 732 966 766 1032
rect 772 0 806 186
rect 772 52 806 186
rect 772 320 806 386
rect 772 336 806 370
rect 876 881 942 915
rect 892 0 926 129
rect 892 63 926 129
rect 892 959 926 968
rect 892 959 926 993
rect 892 966 926 1032
rect 909 881 1259 915
rect 921 180 987 214
rect 937 197 971 561
rect 937 527 983 561
rect 982 63 1016 129
rect 982 83 1016 117
rect 1173 431 1239 465
rect 1189 0 1223 129
rect 1189 63 1223 129
rect 1189 187 1223 309
rect 1189 309 1223 375
rect 1189 431 1259 465
rect 1225 431 1259 915
rect 1225 663 1259 697
rect 1319 63 1353 129
rect 1319 63 1353 375
rect 1319 309 1353 375
rect 1319 325 1353 359
rect 1449 0 1483 129
rect 1449 63 1483 129
rect 1449 187 1483 309
rect 1449 309 1483 375
rect 1449 375 1483 496
rect 1449 462 1515 496
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 43 677 77 711
rect 121 -17 155 17
rect 121 1071 155 1105
rect 157 187 191 221
rect 203 330 237 364
rect 213 -17 247 17
rect 213 1071 247 1105
rect 252 881 286 915
rect 252 959 286 993
rect 298 677 332 711
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
rect 412 336 446 370
rect 489 -17 523 17
rect 489 1071 523 1105
rect 572 959 606 993
rect 581 -17 615 17
rect 581 1071 615 1105
rect 592 336 626 370
rect 662 677 696 711
rect 673 -17 707 17
rect 673 1071 707 1105
rect 732 813 766 847
rect 765 -17 799 17
rect 765 1071 799 1105
rect 772 336 806 370
rect 857 -17 891 17
rect 857 1071 891 1105
rect 892 959 926 993
rect 949 -17 983 17
rect 949 527 983 561
rect 949 1071 983 1105
rect 982 83 1016 117
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1189 187 1223 221
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
rect 1319 325 1353 359
rect 1409 -17 1443 17
rect 1409 1071 1443 1105
rect 1449 187 1483 221
rect 1501 -17 1535 17
rect 1501 1071 1535 1105
rect 1593 -17 1627 17
rect 1593 1071 1627 1105
rect 1685 -17 1719 17
rect 1685 1071 1719 1105
rect 1777 -17 1811 17
rect 1777 1071 1811 1105
<< metal1 >>
rect 0 -48 1840 48
rect 0 496 1840 592
rect 0 1040 1840 1136
rect 37 544 83 694
rect 37 665 83 723
rect 142 172 206 236
rect 151 175 197 233
rect 197 318 243 376
rect 197 347 243 544
rect 240 875 298 921
rect 240 953 298 999
rect 240 962 938 990
rect 269 884 1336 912
rect 292 665 338 723
rect 301 694 329 844
rect 301 816 749 844
rect 406 324 452 382
rect 406 353 452 544
rect 557 944 621 1008
rect 560 953 618 999
rect 586 324 632 382
rect 586 353 632 544
rect 656 544 702 694
rect 656 665 702 723
rect 720 807 778 853
rect 766 324 812 382
rect 766 353 812 544
rect 880 953 938 999
rect 967 368 1031 432
rect 970 77 1028 123
rect 985 100 1013 400
rect 1174 172 1238 236
rect 1183 175 1229 233
rect 1304 310 1368 374
rect 1304 866 1368 930
rect 1313 313 1359 371
rect 1434 172 1498 236
rect 1443 175 1489 233
<< via1 >>
rect 148 178 200 230
rect 563 950 615 1002
rect 973 374 1025 426
rect 1180 178 1232 230
rect 1310 316 1362 368
rect 1310 872 1362 924
rect 1440 178 1492 230
<< metal2 >>
rect 0 174 1840 234
rect 142 172 206 236
rect 557 944 621 1008
rect 575 386 603 976
rect 575 386 1013 414
rect 967 368 1031 432
rect 1174 172 1238 236
rect 1304 310 1368 374
rect 1304 866 1368 930
rect 1322 342 1350 898
rect 1434 172 1498 236
<< labels >>
flabel metal1 s 0 -48 1840 48 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 496 1840 592 0 FreeSans 100 0 0 0 VPWR
port 1 nsew power bidirectional
flabel metal1 s 0 1040 1840 1136 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal2 s 0 174 1840 234 0 FreeSans 100 0 0 0 VDDL
port 5 nsew power bidirectional
flabel nwell s 80 798 280 818 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 80 20 1060 40 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 80 1048 1760 1068 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 1225 663 1259 697 0 FreeSans 100 0 0 0 A
port 6 nsew signal input
flabel locali s 489 323 523 357 0 FreeSans 100 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1840 1088
string LEFclass CORE
string LEFsite vuscel_dh
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1840 203 0 885 1840 1126 1427 413 1537 545
string MASKHINTS_PSDM 0 271 1840 413 0 545 1840 817 0 413 1427 545 1537 413 1840 545
<< end >>

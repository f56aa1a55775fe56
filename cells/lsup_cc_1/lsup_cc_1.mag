magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 745 827
rect 80 798 280 818
rect 999 264 1407 556
<< pwell >>
rect 80 20 919 40
rect 80 1048 1668 1068
<< ndiff >>
rect 30 54 90 138
rect 190 54 250 138
rect 239 957 299 1041
rect 250 54 260 138
rect 260 54 320 138
rect 350 54 410 138
rect 399 957 459 1041
rect 489 54 549 184
rect 559 957 619 1041
rect 579 54 639 184
rect 699 54 759 138
rect 719 957 779 1041
rect 789 54 849 138
rect 879 957 939 1041
rect 1035 54 1095 138
rect 1165 54 1225 138
rect 1295 54 1355 138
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
rect 1035 300 1095 384
rect 1165 300 1225 384
rect 1295 300 1355 384
<< nsubdiff >>
rect 1311 438 1371 520
<< ndiffc >>
rect 43 79 77 113
rect 203 79 237 113
rect 252 982 286 1016
rect 273 79 307 113
rect 363 79 397 113
rect 412 982 446 1016
rect 502 68 536 102
rect 502 136 536 170
rect 572 982 606 1016
rect 592 68 626 102
rect 592 136 626 170
rect 712 79 746 113
rect 732 982 766 1016
rect 802 79 836 113
rect 892 982 926 1016
rect 1048 79 1082 113
rect 1178 79 1212 113
rect 1308 79 1342 113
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
rect 1048 325 1082 359
rect 1178 325 1212 359
rect 1308 325 1342 359
<< nsubdiffcont >>
rect 1324 462 1358 496
<< nmos >>
rect 320 54 350 138
rect 549 54 579 184
rect 759 54 789 138
<< pmos >>
rect 90 297 190 465
rect 90 652 190 736
rect 255 297 285 381
rect 255 652 285 736
rect 459 303 489 403
rect 459 652 489 736
rect 549 303 579 403
rect 549 652 649 736
<< nmoslvt >>
rect 90 54 190 138
rect 299 957 399 1041
rect 459 957 559 1041
rect 619 957 719 1041
rect 779 957 879 1041
rect 1095 54 1165 138
rect 1225 54 1295 138
<< pmoslvt >>
rect 1095 300 1165 384
rect 1225 300 1295 384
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
rect 459 418 579 448
rect 459 588 489 652
rect 459 626 489 652
rect 459 736 489 762
rect 459 925 559 931
rect 459 931 559 957
rect 459 1041 559 1067
rect 549 28 579 54
rect 549 184 579 210
rect 549 184 579 303
rect 549 277 579 303
rect 549 403 579 429
rect 549 493 649 652
rect 549 626 649 652
rect 549 736 649 762
rect 619 871 942 925
rect 619 925 719 931
rect 619 931 719 957
rect 619 1041 719 1067
rect 741 170 807 224
rect 759 28 789 54
rect 759 138 789 164
rect 759 164 789 170
rect 779 925 879 931
rect 779 931 879 957
rect 779 1041 879 1067
rect 1032 421 1295 475
rect 1095 28 1165 54
rect 1095 138 1165 164
rect 1095 138 1165 300
rect 1095 274 1165 300
rect 1095 384 1165 410
rect 1095 384 1165 448
rect 1225 28 1295 54
rect 1225 138 1295 164
rect 1225 138 1295 300
rect 1225 274 1295 300
rect 1225 384 1295 410
rect 1225 384 1295 448
<< polycont >>
rect 123 512 157 546
rect 157 180 191 214
rect 252 881 286 915
rect 253 783 287 817
rect 418 222 452 256
rect 457 571 491 605
rect 582 503 616 537
rect 757 180 791 214
rect 892 881 926 915
rect 1048 431 1082 465
<< locali >>
rect 0 -17 1748 17
rect 0 1071 1748 1105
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
rect 502 52 536 186
rect 502 52 536 386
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
rect 712 0 746 129
rect 712 63 746 129
rect 732 813 766 847
rect 732 813 766 966
rect 732 966 766 1032
rect 741 180 807 214
rect 757 197 791 561
rect 757 527 799 561
rect 802 63 836 129
rect 802 83 836 117
rect 876 881 942 915
rect 892 959 926 968
rect 892 959 926 993
rect 892 966 926 1032
rect 909 881 1075 915
rect 1032 431 1098 465
rect 1041 431 1075 915
rect 1041 431 1082 465
rect 1041 663 1075 697
rect 1048 0 1082 129
rect 1048 63 1082 129
rect 1048 187 1082 309
rect 1048 309 1082 375
rect 1178 63 1212 129
rect 1178 63 1212 375
rect 1178 309 1212 375
rect 1178 325 1212 359
rect 1308 0 1342 129
rect 1308 63 1342 129
rect 1308 187 1342 309
rect 1308 309 1342 375
rect 1308 375 1342 496
rect 1308 462 1374 496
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
rect 765 527 799 561
rect 765 1071 799 1105
rect 802 83 836 117
rect 857 -17 891 17
rect 857 1071 891 1105
rect 892 959 926 993
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1048 187 1082 221
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1178 325 1212 359
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1308 187 1342 221
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
rect 1409 -17 1443 17
rect 1409 1071 1443 1105
rect 1501 -17 1535 17
rect 1501 1071 1535 1105
rect 1593 -17 1627 17
rect 1593 1071 1627 1105
rect 1685 -17 1719 17
rect 1685 1071 1719 1105
<< metal1 >>
rect 0 -48 1748 48
rect 0 496 1748 592
rect 0 1040 1748 1136
rect 37 544 83 694
rect 37 665 83 723
rect 142 172 206 236
rect 151 175 197 233
rect 197 318 243 376
rect 197 347 243 544
rect 240 875 298 921
rect 240 953 298 999
rect 240 962 938 990
rect 269 884 1195 912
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
rect 787 368 851 432
rect 790 77 848 123
rect 805 100 833 400
rect 880 953 938 999
rect 1033 172 1097 236
rect 1042 175 1088 233
rect 1163 310 1227 374
rect 1163 866 1227 930
rect 1172 313 1218 371
rect 1293 172 1357 236
rect 1302 175 1348 233
<< via1 >>
rect 148 178 200 230
rect 563 950 615 1002
rect 793 374 845 426
rect 1039 178 1091 230
rect 1169 316 1221 368
rect 1169 872 1221 924
rect 1299 178 1351 230
<< metal2 >>
rect 0 174 1748 234
rect 142 172 206 236
rect 557 944 621 1008
rect 575 386 603 976
rect 575 386 833 414
rect 787 368 851 432
rect 1033 172 1097 236
rect 1163 310 1227 374
rect 1163 866 1227 930
rect 1181 342 1209 898
rect 1293 172 1357 236
<< labels >>
flabel metal1 s 0 -48 1748 48 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 496 1748 592 0 FreeSans 100 0 0 0 VPWR
port 1 nsew power bidirectional
flabel metal1 s 0 1040 1748 1136 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal2 s 0 174 1748 234 0 FreeSans 100 0 0 0 VDDL
port 5 nsew power bidirectional
flabel nwell s 80 798 280 818 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 80 20 919 40 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 80 1048 1668 1068 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 1041 663 1075 697 0 FreeSans 100 0 0 0 A
port 6 nsew signal input
flabel locali s 489 323 523 357 0 FreeSans 100 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1748 1088
string LEFclass CORE
string LEFsite vuscel_dh
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1748 203 0 885 1748 1126 1286 413 1396 545
string MASKHINTS_PSDM 0 271 1748 413 0 545 1748 817 0 413 1286 545 1396 413 1748 545
<< end >>

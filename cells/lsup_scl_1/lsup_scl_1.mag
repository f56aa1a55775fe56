magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 470 1142 827
rect 40 792 200 812
rect 292 48 764 216
<< pwell >>
rect 40 60 120 160
rect 40 928 120 1028
<< ndiff >>
rect 27 910 87 994
rect 117 910 237 994
rect 328 284 388 368
rect 337 910 397 994
rect 458 284 518 368
rect 497 910 557 994
rect 588 284 648 368
rect 657 910 717 994
rect 817 910 877 994
rect 832 54 889 184
rect 919 54 976 184
rect 932 910 989 994
rect 1019 910 1076 994
<< pdiff >>
rect 27 529 87 613
rect 27 667 87 751
rect 287 529 337 613
rect 287 667 337 751
rect 328 84 388 168
rect 367 529 427 613
rect 367 667 427 751
rect 458 84 518 168
rect 588 84 648 168
rect 832 506 889 706
rect 919 506 989 590
rect 919 590 969 706
rect 1019 506 1076 590
<< nsubdiff >>
rect 648 84 728 168
<< ndiffc >>
rect 40 935 74 969
rect 160 935 194 969
rect 341 309 375 343
rect 350 935 384 969
rect 471 309 505 343
rect 510 935 544 969
rect 601 309 635 343
rect 670 935 704 969
rect 830 935 864 969
rect 843 67 877 101
rect 843 135 877 169
rect 931 67 965 101
rect 931 135 965 169
rect 943 935 977 969
rect 1031 935 1065 969
<< pdiffc >>
rect 40 554 74 588
rect 40 692 74 726
rect 341 109 375 143
rect 380 554 414 588
rect 380 692 414 726
rect 471 109 505 143
rect 601 109 635 143
rect 843 521 877 555
rect 843 589 877 623
rect 843 657 877 691
rect 937 531 971 565
rect 1031 531 1065 565
<< nsubdiffcont >>
rect 671 109 705 143
<< nmos >>
rect 87 910 117 994
rect 889 54 919 184
rect 989 910 1019 994
<< pmos >>
rect 87 529 287 613
rect 87 667 287 751
rect 337 529 367 613
rect 337 667 367 751
rect 889 506 919 706
rect 989 506 1019 590
<< nmoslvt >>
rect 237 910 337 994
rect 388 284 458 368
rect 397 910 497 994
rect 518 284 588 368
rect 557 910 657 994
rect 717 910 817 994
<< pmoslvt >>
rect 388 84 458 168
rect 518 84 588 168
<< poly >>
rect 69 825 135 879
rect 87 438 287 503
rect 87 503 287 529
rect 87 613 287 639
rect 87 613 287 667
rect 87 641 287 667
rect 87 751 287 777
rect 87 852 117 884
rect 87 884 117 910
rect 87 994 117 1020
rect 107 438 173 492
rect 227 199 293 253
rect 227 825 293 879
rect 227 825 497 884
rect 237 884 337 910
rect 237 994 337 1020
rect 260 211 588 241
rect 337 438 403 492
rect 337 465 367 503
rect 337 503 367 529
rect 337 613 367 639
rect 337 613 367 667
rect 337 641 367 667
rect 337 751 367 777
rect 388 58 458 84
rect 388 168 458 194
rect 388 168 458 284
rect 388 258 458 284
rect 388 368 458 394
rect 397 884 497 910
rect 397 994 497 1020
rect 518 58 588 84
rect 518 168 588 194
rect 518 168 588 284
rect 518 258 588 284
rect 518 368 588 394
rect 557 825 850 884
rect 557 884 657 910
rect 557 994 657 1020
rect 637 415 703 469
rect 637 450 919 480
rect 717 884 817 910
rect 717 994 817 1020
rect 817 825 883 879
rect 889 28 919 54
rect 889 184 919 210
rect 889 210 919 480
rect 889 480 919 506
rect 889 706 919 732
rect 945 819 999 885
rect 989 480 1019 506
rect 989 590 1019 616
rect 989 616 1019 884
rect 989 884 1019 910
rect 989 994 1019 1020
<< polycont >>
rect 85 835 119 869
rect 123 448 157 482
rect 243 209 277 243
rect 243 835 277 869
rect 353 448 387 482
rect 653 425 687 459
rect 833 835 867 869
rect 955 835 989 869
<< locali >>
rect 0 -17 1104 17
rect 0 527 74 561
rect 0 1071 1104 1105
rect 40 527 74 742
rect 40 538 74 604
rect 40 676 74 742
rect 40 708 74 869
rect 40 835 119 869
rect 40 919 74 985
rect 40 919 74 1088
rect 69 835 135 869
rect 107 448 173 482
rect 123 -17 157 482
rect 160 919 194 985
rect 227 209 293 243
rect 227 835 293 869
rect 243 209 277 869
rect 243 663 277 697
rect 337 448 403 482
rect 341 93 375 159
rect 341 93 375 221
rect 341 293 375 359
rect 350 835 384 985
rect 350 919 384 985
rect 353 403 387 482
rect 353 448 414 482
rect 380 448 414 572
rect 380 538 414 604
rect 380 676 414 742
rect 471 93 505 159
rect 471 93 505 433
rect 471 293 505 359
rect 510 919 544 985
rect 601 93 635 159
rect 601 93 635 221
rect 601 109 721 143
rect 601 293 635 359
rect 637 425 703 459
rect 670 835 704 985
rect 670 919 704 985
rect 817 835 883 869
rect 830 919 864 985
rect 843 51 877 185
rect 843 51 877 707
rect 843 505 877 707
rect 843 663 877 697
rect 931 -17 965 185
rect 931 51 965 185
rect 937 515 971 581
rect 937 527 983 561
rect 943 919 977 985
rect 943 919 977 1088
rect 955 819 989 885
rect 1031 425 1065 985
rect 1031 515 1065 581
rect 1031 919 1065 985
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 123 309 157 343
rect 160 935 194 969
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
rect 341 187 375 221
rect 341 309 375 343
rect 350 835 384 869
rect 353 403 387 437
rect 380 675 414 709
rect 397 -17 431 17
rect 397 1071 431 1105
rect 471 399 505 433
rect 489 -17 523 17
rect 489 1071 523 1105
rect 510 935 544 969
rect 581 -17 615 17
rect 581 1071 615 1105
rect 601 187 635 221
rect 601 309 635 343
rect 653 425 687 459
rect 670 835 704 869
rect 673 -17 707 17
rect 673 1071 707 1105
rect 765 -17 799 17
rect 765 1071 799 1105
rect 830 935 864 969
rect 833 835 867 869
rect 857 -17 891 17
rect 857 1071 891 1105
rect 949 -17 983 17
rect 949 527 983 561
rect 949 1071 983 1105
rect 955 835 989 869
rect 1031 425 1065 459
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
<< metal1 >>
rect 0 -48 1104 48
rect 0 496 1104 592
rect 0 1040 1104 1136
rect 111 297 647 355
rect 111 303 169 349
rect 148 929 876 975
rect 326 172 390 236
rect 335 297 381 355
rect 335 758 402 822
rect 338 388 402 452
rect 338 758 402 822
rect 344 767 390 875
rect 344 823 390 881
rect 368 669 710 715
rect 448 402 512 466
rect 465 387 511 445
rect 586 172 650 236
rect 595 297 641 355
rect 641 419 699 465
rect 647 419 1071 465
rect 664 669 710 875
rect 664 737 995 783
rect 664 823 710 881
rect 818 820 882 884
rect 949 737 995 875
rect 949 823 995 881
rect 1019 419 1077 465
<< via1 >>
rect 332 178 384 230
rect 344 394 396 446
rect 344 764 396 816
rect 454 408 506 460
rect 592 178 644 230
rect 824 826 876 878
<< metal2 >>
rect 0 174 1104 234
rect 326 172 390 236
rect 338 388 402 452
rect 338 758 402 822
rect 350 400 390 810
rect 448 402 512 466
rect 460 414 500 1020
rect 460 980 870 1020
rect 586 172 650 236
rect 818 820 882 884
rect 830 832 870 1020
<< labels >>
flabel metal1 s 0 -48 1104 48 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 496 1104 592 0 FreeSans 100 0 0 0 VPWR
port 1 nsew power bidirectional
flabel metal1 s 0 1040 1104 1136 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal2 s 0 174 1104 234 0 FreeSans 100 0 0 0 VDDL
port 5 nsew power bidirectional
flabel pwell s 40 60 120 160 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 40 928 120 1028 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 40 792 200 812 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel locali s 243 663 277 697 0 FreeSans 100 0 0 0 A
port 6 nsew signal input
flabel locali s 843 663 877 697 0 FreeSans 100 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 1088
string LEFclass CORE
string LEFsite vuscel_dh
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 303 203 648 -38 1104 203 303 -38 648 59 120 203 1010 426 0 885 1104 1126 800 203 1002 209
string MASKHINTS_PSDM 303 59 648 203 0 440 1104 817
<< end >>

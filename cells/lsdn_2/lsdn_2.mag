magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 827
rect 0 798 110 818
rect 384 48 806 496
rect 638 52 806 192
<< pwell >>
rect 60 40 364 180
rect 60 908 1044 1048
<< ndiff >>
rect 42 920 102 1004
rect 166 74 226 158
rect 202 920 262 1004
rect 256 74 316 158
rect 362 920 422 1004
rect 522 920 582 1004
rect 682 920 742 1004
rect 842 920 902 1004
rect 1002 920 1062 1004
<< pdiff >>
rect 420 84 490 460
rect 560 84 610 228
rect 560 228 630 460
rect 700 228 770 460
<< nsubdiff >>
rect 718 88 752 174
<< ndiffc >>
rect 55 945 89 979
rect 179 99 213 133
rect 215 945 249 979
rect 269 99 303 133
rect 375 945 409 979
rect 535 945 569 979
rect 695 945 729 979
rect 855 945 889 979
rect 1015 945 1049 979
<< pdiffc >>
rect 438 119 472 153
rect 438 187 472 221
rect 438 255 472 289
rect 438 323 472 357
rect 438 391 472 425
rect 578 259 612 293
rect 578 327 612 361
rect 578 395 612 429
rect 718 259 752 293
rect 718 327 752 361
rect 718 395 752 429
<< nsubdiffcont >>
rect 718 114 752 148
<< nmoslvt >>
rect 102 920 202 1004
rect 226 74 256 158
rect 262 920 362 1004
rect 422 920 522 1004
rect 582 920 682 1004
rect 742 920 842 1004
rect 902 920 1002 1004
<< pmoslvt >>
rect 490 84 560 460
rect 630 228 700 460
<< poly >>
rect 102 834 1002 888
rect 102 888 202 894
rect 102 894 202 920
rect 102 1004 202 1030
rect 163 186 256 240
rect 226 29 560 59
rect 226 48 256 74
rect 226 59 256 74
rect 226 158 256 184
rect 226 184 256 186
rect 262 888 362 894
rect 262 894 362 920
rect 262 1004 362 1030
rect 422 888 522 894
rect 422 894 522 920
rect 422 1004 522 1030
rect 490 58 560 84
rect 490 460 560 486
rect 582 888 682 894
rect 582 894 682 920
rect 582 1004 682 1030
rect 630 202 700 228
rect 630 460 700 486
rect 630 486 700 834
rect 742 888 842 894
rect 742 894 842 920
rect 742 1004 842 1030
rect 902 888 1002 894
rect 902 894 1002 920
rect 902 1004 1002 1030
<< polycont >>
rect 179 196 213 230
rect 215 844 249 878
rect 648 643 682 677
<< locali >>
rect 0 -17 1104 17
rect 0 1071 1104 1105
rect 55 763 89 946
rect 55 763 1049 797
rect 55 929 89 995
rect 163 196 229 230
rect 179 0 213 149
rect 179 83 213 149
rect 179 196 213 230
rect 199 844 265 878
rect 215 929 249 995
rect 215 929 249 1088
rect 269 83 303 149
rect 269 83 303 298
rect 269 264 472 298
rect 375 763 409 797
rect 375 763 409 946
rect 375 929 409 995
rect 438 103 472 441
rect 438 407 472 677
rect 438 643 682 677
rect 535 929 569 995
rect 535 929 569 1088
rect 578 114 612 445
rect 578 114 752 148
rect 578 243 612 445
rect 648 627 682 693
rect 695 763 729 946
rect 695 929 729 995
rect 718 98 752 164
rect 718 243 752 445
rect 718 243 752 780
rect 855 929 889 995
rect 855 929 889 1088
rect 1015 763 1049 946
rect 1015 929 1049 995
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
rect 489 -17 523 17
rect 489 1071 523 1105
rect 578 187 612 221
rect 581 -17 615 17
rect 581 1071 615 1105
rect 673 -17 707 17
rect 673 1071 707 1105
rect 765 -17 799 17
rect 765 1071 799 1105
rect 857 -17 891 17
rect 857 1071 891 1105
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
<< metal1 >>
rect 0 -48 1104 48
rect 0 496 1104 592
rect 0 1040 1104 1136
rect 563 172 627 236
<< via1 >>
rect 569 178 621 230
<< metal2 >>
rect 0 174 1104 234
rect 563 172 627 236
<< labels >>
flabel metal1 s 0 -48 1104 48 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 496 1104 592 0 FreeSans 100 0 0 0 VPWR
port 1 nsew power bidirectional
flabel metal1 s 0 1040 1104 1136 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal2 s 0 174 1104 234 0 FreeSans 100 0 0 0 VDDL
port 5 nsew power bidirectional
flabel locali s 179 196 213 230 0 FreeSans 100 0 0 0 A
port 6 nsew signal input
flabel locali s 375 763 409 797 0 FreeSans 100 0 0 0 X
port 7 nsew signal output
flabel pwell s 60 40 364 180 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 60 908 1044 1048 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 798 110 818 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1104 1088
string LEFclass CORE
string LEFsite vuscel_dh
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 395 203 635 -38 1104 203 395 -38 635 38 0 885 1104 1126
string MASKHINTS_PSDM 395 38 635 271 0 271 1104 817
<< end >>

* MAJN3B_X1: bridge majority-not, Y = !(A B + B C + C A).
* Written by hand (never derived from the layout). Bodies on VDD and VSS: the row's TAP ties them.
* Each network is a bridge of five devices: A and B in series on two sides (Y-A-n1-B-VSS and
* Y-B-n2-A-VSS) with C across (n1-C-n2, two devices), so the pairs A C and B C share those
* paths. The PMOS
* network has the same topology between Y and VDD; the majority is self-dual, so the two networks
* never conduct together.
.SUBCKT MAJN3B_X1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:P VSS:G
MN0 Y A n1 VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN1 Y B n2 VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN2 n2 A VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN3 n1 B VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN4 n1 C n2 VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN5 n1 C n2 VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MP0 Y A p1 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP1 Y B p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP2 p2 A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP3 p1 B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP4 p1 C p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP5 p1 C p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
.ENDS MAJN3B_X1

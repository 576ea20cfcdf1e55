* BUF_X2: two static inverters, X = A: a one-finger stage into two fingers of its size.
* Written by hand (never derived from the layout). Bodies on VDD and VSS: the row's TAP ties them.
.SUBCKT BUF_X2 A X VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN0 net1 A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN1 X net1 VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=2 m=1
MP1 X net1 VDD VDD sg13_lv_pmos w=1.92u l=0.13u ng=2 m=1
.ENDS BUF_X2

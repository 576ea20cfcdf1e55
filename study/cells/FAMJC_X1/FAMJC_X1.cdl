* FAMJC_X1: the lead paper's capacitive majority adder (HyFA1, 16T core) with output inverters,
* S = A ^ B ^ CI, CO = A B + CI (A + B). A study cell, not in the library.
* Written by hand (never derived from the layout). Bodies on VDD and VSS: the row's TAP ties them.
* COUT_b = !MAJ(A, B, CI) from the bridge majority-not (as MAJN3B_X1, one bridge device). MOS
* capacitors from A, B, CI and COUT_b (twice the others, as two of the five inputs) sum into node
* X, and an inverter takes X to SUM_b = !MAJ(A, B, CI, COUT_b, COUT_b); S = !SUM_b, CO = !COUT_b.
* Each capacitor is an NMOS with its gate on the input and its source and drain on X.
.SUBCKT FAMJC_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:P VSS:G
* bridge majority-not
MN0 COUT_b A n1 VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN1 COUT_b B n2 VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN2 n2 A VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN3 n1 B VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN4 n1 CI n2 VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MP0 COUT_b A p1 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP1 COUT_b B p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP2 p2 A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP3 p1 B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP4 p1 CI p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
* MOS capacitors into X
MC0 X COUT_b X VSS sg13_lv_nmos w=1.80u l=0.50u ng=2 m=1
MC1 X A X VSS sg13_lv_nmos w=0.90u l=0.50u ng=1 m=1
MC2 X B X VSS sg13_lv_nmos w=0.90u l=0.50u ng=1 m=1
MC3 X CI X VSS sg13_lv_nmos w=0.90u l=0.50u ng=1 m=1
* detector
MN5 SUM_b X VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP5 SUM_b X VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* output inverters
MN6 S SUM_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP6 S SUM_b VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN7 CO COUT_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP7 CO COUT_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
.ENDS FAMJC_X1

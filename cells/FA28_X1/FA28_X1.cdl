* FA28_X1: 28-transistor mirror full adder, S = A ^ B ^ CI, CO = A B + CI (A + B).
* Written by hand (never derived from the layout). Bodies on VDD and VSS: the row's TAP ties them.
* COUT_b = !(A B + CI (A + B)); SUM_b = !(A B CI + COUT_b (A + B + CI)); S = !SUM_b, CO = !COUT_b.
.SUBCKT FA28_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:P VSS:G
* carry stage
MN0 n1 A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
MN2 COUT_b CI n1 VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
MN3 COUT_b B n2 VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
MN4 n2 A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP2 COUT_b CI p1 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP3 COUT_b B p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP4 p2 A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
* sum stage
MN5 n3 A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 n3 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN7 n3 CI VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN8 SUM_b COUT_b n3 VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MN9 n4 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN10 n5 B n4 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN11 SUM_b CI n5 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP5 p3 A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP6 p3 B VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP7 p3 CI VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP8 SUM_b COUT_b p3 VDD sg13_lv_pmos w=0.51u l=0.13u ng=1 m=1
MP9 p4 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP10 p5 B p4 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP11 SUM_b CI p5 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* output inverters
MN12 S SUM_b VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
MP12 S SUM_b VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
MN13 CO COUT_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP13 CO COUT_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS FA28_X1

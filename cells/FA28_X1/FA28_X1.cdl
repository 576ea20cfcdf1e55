* FA28_X1: 28-transistor mirror full adder with a three-inverter carry output, S = A ^ B ^ CI,
* CO = A B + CI (A + B). Written by hand (never derived from the layout). Bodies on VDD and VSS:
* the row's TAP ties them.
* COUT_b = !(A B + CI (A + B)); SUM_b = !(A B CI + COUT_b (A + B + CI)); S = !SUM_b;
* CO = !x2, x2 = !x1, x1 = !COUT_b.
.SUBCKT FA28_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:P VSS:G
* carry stage
MN0 n1 A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MN2 COUT_b CI n1 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MN3 COUT_b B n2 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MN4 n2 A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP2 COUT_b CI p1 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP3 COUT_b B p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP4 p2 A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
* sum stage: parallel group, COUT_b pair, series chain
MN5 n3 A VSS VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 m=1
MN6 n3 B VSS VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 m=1
MN7 n3 CI VSS VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 m=1
MN8 SUM_b COUT_b n3 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MN9 n4 A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MN10 n5 B n4 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MN11 SUM_b CI n5 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MP5 p3 A VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
MP6 p3 B VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
MP7 p3 CI VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
MP8 SUM_b COUT_b p3 VDD sg13_lv_pmos w=1.29u l=0.13u ng=1 m=1
MP9 p4 A VDD VDD sg13_lv_pmos w=1.29u l=0.13u ng=1 m=1
MP10 p5 B p4 VDD sg13_lv_pmos w=1.29u l=0.13u ng=1 m=1
MP11 SUM_b CI p5 VDD sg13_lv_pmos w=1.29u l=0.13u ng=1 m=1
* S inverter
MN12 S SUM_b VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MP12 S SUM_b VDD VDD sg13_lv_pmos w=1.29u l=0.13u ng=1 m=1
* CO chain: a small first inverter keeps COUT_b's load light
MN13 x1 COUT_b VSS VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 m=1
MP13 x1 COUT_b VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
MN14 x2 x1 VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP14 x2 x1 VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN15 CO x2 VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP15 CO x2 VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
.ENDS FA28_X1

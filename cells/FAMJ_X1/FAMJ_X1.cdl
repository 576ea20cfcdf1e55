* FAMJ_X1: bridge majority full adder (the bridges of FA24T) with a three-inverter carry output,
* S = A ^ B ^ CI, CO = A B + CI (A + B).
* Written by hand (never derived from the layout). Bodies on VDD and VSS: the row's TAP ties them.
* COUT_b = !MAJ(A, B, CI) from a bridge majority-not (as MAJN3B_X1); SUM_b = !MAJ(A, B, CI, COUT_b,
* COUT_b) from a second bridge, with COUT_b on two gates of each network; S = !SUM_b;
* CO = !x2, x2 = !x1, x1 = !COUT_b, the last inverter of two fingers.
* Every input pin drives gates only.
.SUBCKT FAMJ_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:P VSS:G
* carry bridge: COUT_b-A-n1-B-VSS, COUT_b-B-n2-A-VSS, CI across n1-n2 (two devices)
MN0 COUT_b A n1 VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN2 COUT_b B n2 VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN3 n2 A VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN4 n1 CI n2 VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN5 n1 CI n2 VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP0 COUT_b A p1 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP2 COUT_b B p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP3 p2 A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP4 p1 CI p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP5 p1 CI p2 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
* sum bridge: SUM_b-A-n3-COUT_b-VSS, SUM_b-COUT_b-n4-CI-VSS, B across n3-n4 (two devices)
MN6 SUM_b A n3 VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN7 n3 COUT_b VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN8 SUM_b COUT_b n4 VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN9 n4 CI VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN10 n3 B n4 VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN11 n3 B n4 VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP6 SUM_b A p3 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP7 p3 COUT_b VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP8 SUM_b COUT_b p4 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP9 p4 CI VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP10 p3 B p4 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP11 p3 B p4 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
* S inverter
MN12 S SUM_b VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP12 S SUM_b VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
* CO chain: x1, x2, then CO of two fingers
MN13 x1 COUT_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP13 x1 COUT_b VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN14 x2 x1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP14 x2 x1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN15 CO x2 VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MN16 CO x2 VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP15 CO x2 VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MP16 CO x2 VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
.ENDS FAMJ_X1

* FATG_X1: hybrid transmission-gate full adder, S = A ^ B ^ CI, CO = A B + CI (A + B).
* Written by hand (never derived from the layout). Bodies on VDD and VSS: the row's TAP ties them.
* Input inverters give A_b, B_b and CI_b, so that every input pin drives gates only. The XNOR
* module gives H = XNOR(A_b, B_b) = XNOR(A, B): an inverter gives B1 = !B_b, a controlled inverter
* gated by A_b passes B_b (NMOS) or B1 (PMOS) to H, and the level-restoring pair, gated by B_b
* (NMOS) and B1 (PMOS), passes A_b to H where B = 0. H_b = !H. SUM_b = XNOR(CI_b, H) from a second
* module. An inverter on B1 gives B_d = !B1, equal to B_b, and the mux gives CO_b = B_d where
* H = 1, else CI_b. S = !SUM_b, CO = !CO_b.
*
*   A B CI | H CI_b B_d SUM_b CO_b | S CO
*   0 0 0  | 1  1    1    1     1  | 0 0
*   0 0 1  | 1  0    1    0     1  | 1 0
*   0 1 0  | 0  1    0    0     1  | 1 0
*   0 1 1  | 0  0    0    1     0  | 0 1
*   1 0 0  | 0  1    1    0     1  | 1 0
*   1 0 1  | 0  0    1    1     0  | 0 1
*   1 1 0  | 1  1    0    1     0  | 0 1
*   1 1 1  | 1  0    0    0     0  | 1 1
.SUBCKT FATG_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:P VSS:G
* input inverters
MN0 A_b A VSS VSS sg13_lv_nmos w=0.71u l=0.13u ng=1 m=1
MP0 A_b A VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
MN1 B_b B VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP1 B_b B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN2 CI_b CI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 CI_b CI VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
* XNOR module: B1 inverter, controlled inverter, level-restoring pair
MN3 B1 B_b VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP3 B1 B_b VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN4 H A_b B_b VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MP4 H A_b B1 VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN5 H B_b A_b VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
MP5 H B1 A_b VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN6 H_b H VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
MP6 H_b H VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* second module: controlled inverter gated by CI_b, pass pair gated by H (NMOS) and H_b (PMOS)
MN7 SUM_b CI_b H VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP7 SUM_b CI_b H_b VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN8 SUM_b H CI_b VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP8 SUM_b H_b CI_b VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
* B_d inverter on B1, for the mux
MN13 B_d B1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP13 B_d B1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
* carry mux: B_d through MN9/MP9 where H = 1, CI_b through MN10/MP10 where H = 0
MN9 CO_b H B_d VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MP9 CO_b H_b B_d VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MN10 CO_b H_b CI_b VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MP10 CO_b H CI_b VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* output inverters
MN11 S SUM_b VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP11 S SUM_b VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN12 CO CO_b VSS VSS sg13_lv_nmos w=0.915u l=0.13u ng=1 m=1
MP12 CO CO_b VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
.ENDS FATG_X1

* CMAJ_X1: current-summing majority of A, B and C. IB takes the unit current that IBIAS sinks in
* the PMOS diode MP1; MP2 mirrors it into the NMOS reference diode MN1 (node NR). Each input
* switches one unit (MSA over MMA for A, and so for B and C) into SUM, whose PMOS diode MP3 MP4
* mirrors into the comparator node DET against 1.5 units (MN2): DET is high when two or three
* inputs are high. Two inverters give EN, which switches one unit of output current (MSO over MMO)
* at OUT. OUT sinks the unit current when the majority of A, B and C is 1; the termination
* (TERM_IV) turns it into a low voltage. Written by hand (never derived from the layout). The
* guard rings (ptap1 on VSS, ntap1 on VDD) are wires in LVS.
.SUBCKT CMAJ_X1 A B C IB OUT VDD VSS
*.PININFO A:I B:I C:I IB:I OUT:O VDD:P VSS:G
MP1 IB IB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
MP2 NR IB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
MN1 NR NR VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
MSA SUM A SA VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MMA SA NR VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
MSB SUM B SB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MMB SB NR VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
MSC SUM C SC VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MMC SC NR VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
MP3 SUM SUM VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
MP4 DET SUM VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
MN2 DET NR VSS VSS sg13_lv_nmos w=12u l=2u ng=3 m=1
MP5 DETB DET VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
MN5 DETB DET VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 EN DETB VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
MN6 EN DETB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MSO OUT EN SO VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MMO SO NR VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
.ENDS CMAJ_X1

* deliberate test stub of FATG_X1 for the side-driver bench's tests, not a cell: the XNOR module in
* the plan's first form, fed from the pins, so that pin B reaches a source or drain (second
* review, case 3); S and CO are inverters on H and its complement, CI is unused
.subckt FATG_X1 A B CI S CO VDD VSS
* the module's own inverter on B
xmn1 bb B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmp1 bb B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* controlled inverter, gates on A: passes bb (A = 0) or pin B (A = 1) to h
xmp2 h A bb VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
xmn2 h A B VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* pass pair: passes pin A to h where B = 1
xmn3 h B A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp3 h bb A VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
xn4 hb h VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
xp4 hb h VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
xn5 S h VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
xp5 S h VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
xn6 CO hb VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
xp6 CO hb VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends FATG_X1

* TERM_IV: the current-to-voltage termination of the current-mode blocks. The diode-connected
* PMOS MP1 takes the current sunk from OUT; the rhigh resistor XR1 feeds its source S from VDD, so
* that OUT sits at VDD less the resistor's drop and MP1's VSG. Written by hand (never derived from
* the layout). The resistor's body is the substrate (VSS); MP1's body is its NWell, tied to VDD.
* The guard rings (ptap1 on VSS, ntap1 on VDD) are wires in LVS. S is labelled in the layout, so
* that the bench term_dc can read the resistor's drop.
.SUBCKT TERM_IV VDD VSS OUT
*.PININFO VDD:P VSS:G OUT:O
XR1 VDD S VSS rhigh w=0.5u l=5.8u b=0 m=1
MP1 OUT OUT S VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
.ENDS TERM_IV

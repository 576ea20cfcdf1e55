* INV_X1 with an inner net n1 met only as the third node of a subcircuit instance, for the LEF
* writer's test of inner-net texts; it is no cell of the library.
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
X0 VDD VSS n1 load3 m=1
.ENDS INV_X1

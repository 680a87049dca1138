* nand2 with one device written over two lines
.SUBCKT nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN_A Y A mid VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN_B mid B VSS VSS sg13_lv_nmos w=420n l=130n
MP_A Y A VDD VDD sg13_lv_pmos
+ w=0.64u l=0.13u m=1
MP_B Y B VDD VDD sg13_lv_pmos w=0.64e-6 l=0.13e-6
.ENDS

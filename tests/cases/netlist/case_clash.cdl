* nand2 whose inner node is spelled like port A in another case
.SUBCKT nand2 A B Y VDD VSS
MN_A Y A a VSS sg13_lv_nmos w=0.42u l=0.13u
MN_B a B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_A Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP_B Y B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS

* inverter, NAND2 and four-times inverter in a row
.SUBCKT chain A B Y VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2A n2 n1 mid VSS sg13_lv_nmos w=1.48u l=0.13u
MN2B mid B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MP2A n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2B n2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 Y n2 VSS VSS sg13_lv_nmos w=2.96u l=0.13u
MP3 Y n2 VDD VDD sg13_lv_pmos w=4.48u l=0.13u
.ENDS

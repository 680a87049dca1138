* three inverters, the middle one and the output wider than the first
.SUBCKT buffer A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 a_n A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 a_n A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 a_p a_n VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 a_p a_n VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 Y a_p VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Y a_p VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

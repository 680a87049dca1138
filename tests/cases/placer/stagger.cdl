* MP2 stands alone in its column, so the N row runs on from MN1 to MN3 under it
.SUBCKT stagger A B C Y Z VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP3 Z C VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 Z C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS

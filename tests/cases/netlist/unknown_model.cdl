.SUBCKT inv A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos w=0.42u l=0.45u
MP Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS

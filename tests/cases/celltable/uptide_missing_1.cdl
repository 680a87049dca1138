* DE left out of the port list
.SUBCKT uptide_missing_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MN_Q Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP_Q Q D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ENDS

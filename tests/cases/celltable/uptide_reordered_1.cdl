* DE ahead of D
.SUBCKT uptide_reordered_1 CLK DE D Q VDD VSS
*.PININFO CLK:I DE:I D:I Q:O VDD:B VSS:B
MN_Q Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP_Q Q D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ENDS

* a device line cut short
.SUBCKT uptide_garbled_1 CLK D DE Q VDD VSS
*.PININFO CLK:I D:I DE:I Q:O VDD:B VSS:B
MN_Q Q D VSS
MP_Q Q D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ENDS

* cell, extracted by Magic
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
Cw0 A VSS 1.5e-16
Cw1 Y VSS 2,1e-16
.ends cell

* a width that is not a number
.subckt inverter A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.4x2u l=0.13u pre_layout=0
.ends inverter

* a line that is neither device nor capacitor
.subckt inverter A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
R0 A Y 10
.ends inverter

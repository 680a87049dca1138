* inverter on A with wiring
.subckt inverter A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
Cw0 A VSS 1e-16
Cw1 Y A 5e-17
Cw2 VDD Y 2e-16
.ends inverter

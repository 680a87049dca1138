* A on a pass device diffusion
.subckt pass A Y S VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X1 A S Y VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
.ends pass

* inverter into a transmission gate, whose shared node lies right of the first gate
.SUBCKT gated A EN EN_B Y VDD VSS
*.PININFO A:I EN:I EN_B:I Y:O VDD:B VSS:B
MN1 a_n A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 a_n A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 Y EN a_n VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Y EN_B a_n VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS

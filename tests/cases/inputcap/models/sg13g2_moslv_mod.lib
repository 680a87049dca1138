.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 pre_layout=1
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 pre_layout=1
.ends

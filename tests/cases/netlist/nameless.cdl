* deliberately broken: a subcircuit line with no name
.SUBCKT
MN1 a b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ENDS

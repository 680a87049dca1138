* nothing on A
.subckt wire A Y VDD VSS
Cw0 A VSS 1e-16
.ends wire

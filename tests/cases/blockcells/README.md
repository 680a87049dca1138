# Block

<!-- cell table: python -m uptide.blockcells --write -->
| cell | entered the netlist | in the final netlist |
|---|---|---|
| uptide_dfe_1 | inferred | 2 |
| kit flops | inferred | 1 |
<!-- end of cell table -->

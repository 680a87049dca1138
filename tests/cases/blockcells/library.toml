[library]
cells = ["uptide_dfe_1"]

include = "limits.toml"

[library]
cells = ["uptide_dfe_1", "uptide_dfre_1", "uptide_dfs_1"]

[[bench]]
name = "storage_uptide_dfe_1"

[[bench]]
name = "side_by_side_uptide_dfe_1"

[[bench]]
name = "short_pulse_uptide_dfre_1"

[[bench]]
name = "running_clock_uptide_dfre_1"

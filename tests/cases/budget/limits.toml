kind = "cells"

[[bench]]
name = "storage_uptide_dfs_1"

import importlib

CELLS = ["uptide_dfe_1"]


def recipe(name):
    if name not in CELLS:
        raise KeyError(f"no recipe for {name}")
    return importlib.import_module(f"uptide.cells.{name}")

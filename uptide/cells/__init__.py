import importlib

from uptide.cells import table

CELLS = table.drawn()


def recipe(name):
    if name not in CELLS:
        raise KeyError(f"no recipe for {name}")
    return importlib.import_module(f"uptide.cells.{name}")

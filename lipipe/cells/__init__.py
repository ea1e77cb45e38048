"""Registry of the cell generators."""

import importlib

CELLS = {
    "lipipe_bias": "lipipe.cells.bias",
    "lipipe_cdly": "lipipe.cells.cdly",
}


def get(name):
    """The generator module of a cell, with a clear error for a name we do not have."""
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise KeyError(f"unknown cell '{name}'; lipipe has {known}")
    return importlib.import_module(CELLS[name])


def build(name):
    return get(name).build()

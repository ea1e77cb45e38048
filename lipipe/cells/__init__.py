"""Registry of the cell generators."""

import importlib
import pathlib

# A generator that draws several cells takes their parameters from here.
CELLS = {
    "lipipe_bias": ("lipipe.cells.bias", {}),
    "lipipe_cdly": ("lipipe.cells.cdly", {}),
    "lipipe_doenor2_1": ("lipipe.cells.doenor", {"inputs": 2}),
    "lipipe_doenor4_1": ("lipipe.cells.doenor", {"inputs": 4}),
    "lipipe_domor4_1": ("lipipe.cells.domor", {"inputs": 4}),
}


def get(name):
    """The generator module of a cell, with a clear error for a name we do not have."""
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise KeyError(f"unknown cell '{name}'; lipipe has {known}")
    return importlib.import_module(CELLS[name][0])


def build(name):
    return get(name).build(**CELLS[name][1])


def schematic_path(name):
    """Path of a cell's CDL schematic."""
    return pathlib.Path(__file__).resolve().parents[2] / "cells" / f"{name}.cdl"

"""Paths into the IHP SG13G2 kit, which is read where it is installed and never copied."""

import os
import pathlib

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError(f"PDK_ROOT is not set. It must name the folder that holds {KIT_NAME}")
    root = pathlib.Path(value) / KIT_NAME
    if not root.is_dir():
        raise KitError(f"PDK_ROOT is {value}, but there is no kit at {root}")
    return root


def kit_file(relative):
    """A file of the kit, with an error that names it when it is missing."""
    path = kit_root() / relative
    if not path.is_file():
        raise KitError(f"the kit has no {path}")
    return path


def stdcell_gds():
    return kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def stdcell_lef():
    return kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def stdcell_verilog():
    return kit_file("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")


# the kit's standard-cell Liberty of each of our corners
STDCELL_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
                   "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def stdcell_liberty(corner):
    if corner not in STDCELL_LIBERTY:
        raise KitError(f"there is no corner {corner}; the kit's Liberty is read at {', '.join(STDCELL_LIBERTY)}")
    return kit_file(f"libs.ref/sg13g2_stdcell/lib/{STDCELL_LIBERTY[corner]}")


def spiceinit():
    return kit_file("libs.tech/ngspice/.spiceinit")


def models_dir():
    path = kit_root() / "libs.tech/ngspice/models"
    if not (path / "cornerMOSlv.lib").is_file():
        raise KitError(f"the kit has no MOS corner library in {path}")
    return path

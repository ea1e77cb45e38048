import klayout.db as db
import pytest

from conftest import DBU
from lipipe import kit, template
from lipipe.draw import Canvas
from lipipe.rules import layers

KIT_CELL = "sg13g2_inv_1"


def boxes(cell, layout, name):
    index = layout.find_layer(*layers()[name])
    assert index is not None, f"{KIT_CELL} has no {name}"
    return [tuple(round(value * DBU, 3) for value in (b.left, b.bottom, b.right, b.top))
            for b in (polygon.bbox() for polygon in db.Region(cell.shapes(index)).each())]


def holding(found, y):
    """The one box that crosses the height y."""
    matches = [box for box in found if box[1] <= y <= box[3]]
    assert len(matches) == 1, (y, found)
    return matches[0]


@pytest.fixture(scope="module")
def inverter():
    layout = db.Layout()
    layout.read(str(kit.stdcell_gds()))
    cell = layout.cell(KIT_CELL)
    assert cell is not None, f"the kit's GDS has no {KIT_CELL}"
    width = round(cell.dbbox_per_layer(layout.find_layer(*layers()["prBoundary"])).width(), 3)
    return layout, cell, width


# template against the kit's inverter

def test_outline(inverter):
    layout, cell, width = inverter
    (outline,) = boxes(cell, layout, "prBoundary")
    assert outline == (0, 0, width, template.HEIGHT)
    assert template.check_width(width) == 3


def test_rails(inverter):
    layout, cell, width = inverter
    index = layout.find_layer(*layers()["Metal1.pin.text"])
    labels = {shape.text.string: (shape.text.x, shape.text.y) for shape in cell.shapes(index).each()}
    pins = boxes(cell, layout, "Metal1.pin")
    for net, rail in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        x, y = labels[net]
        (box,) = [b for b in pins if b[0] <= x * DBU <= b[2] and b[1] <= y * DBU <= b[3]]
        assert box == (0, rail[0], width, rail[1]), net


def test_tap_diffusion(inverter):
    layout, cell, width = inverter
    found = boxes(cell, layout, "Activ")
    assert holding(found, 0) == (0, template.SUBSTRATE_TAP[0], width, template.SUBSTRATE_TAP[1])
    assert holding(found, template.HEIGHT) == (0, template.WELL_TAP[0], width, template.WELL_TAP[1])


def test_psd(inverter):
    layout, cell, width = inverter
    found = boxes(cell, layout, "pSD")
    overhang = template.PSD_OVERHANG
    assert len(found) == 2
    assert holding(found, 0) == (-overhang, template.SUBSTRATE_TAP_PSD[0],
                                 round(width + overhang, 3), template.SUBSTRATE_TAP_PSD[1])
    assert holding(found, template.PSD_PMOS_Y[0]) == (-overhang, template.PSD_PMOS_Y[0],
                                                      round(width + overhang, 3), template.PSD_PMOS_Y[1])

    # the well tap must stay outside pSD
    assert all(box[3] < template.WELL_TAP[0] for box in found)


def test_nwell(inverter):
    layout, cell, width = inverter
    overhang = template.NWELL_OVERHANG
    assert boxes(cell, layout, "NWell") == [(-overhang, template.NWELL_Y[0],
                                             round(width + overhang, 3), template.NWELL_Y[1])]


@pytest.mark.parametrize("name", ["prBoundary", "Activ", "pSD", "NWell"])
def test_frame_draws_the_kit_rows(inverter, name):
    """Our frame of the inverter's width has the kit's outline, taps, pSD and NWell."""
    layout, cell, width = inverter
    canvas = Canvas("frame", width)
    canvas.frame()
    canvas.finish()
    ours = boxes(canvas.cell, canvas.layout, name)
    kits = boxes(cell, layout, name)
    if name == "Activ":
        kits = [box for box in kits if box[3] < 0.3 or box[1] > template.HEIGHT - 0.3]
    assert sorted(ours) == sorted(kits)


# kit access

def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError) as error:
        kit.kit_root()
    message = str(error.value)
    assert "PDK_ROOT" in message
    assert str(tmp_path / "nokit" / "ihp-sg13g2") in message


def test_unset_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.stdcell_gds()


def test_empty_variable(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


@pytest.mark.parametrize("helper, missing", [
    (kit.stdcell_gds, "sg13g2_stdcell.gds"),
    (kit.stdcell_lef, "sg13g2_stdcell.lef"),
    (kit.stdcell_verilog, "sg13g2_stdcell.v"),
    (kit.spiceinit, ".spiceinit"),
    (kit.models_dir, "libs.tech/ngspice/models"),
])
def test_kit_without_file(monkeypatch, tmp_path, helper, missing):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=missing.replace(".", r"\.")):
        helper()


def test_kit_files_found():
    assert kit.stdcell_gds().name == "sg13g2_stdcell.gds"
    assert (kit.models_dir() / "cornerMOSlv.lib").is_file()
    assert kit.spiceinit().name == ".spiceinit"

import pytest

from conftest import CASES
from lipipe import template
from lipipe.draw import Canvas
from lipipe.rows import JUNCTION, RowError, Rows, check_drawn
from lipipe.schematic import SchematicError, read_devices

PAIR = CASES / "rows_pair.cdl"


@pytest.fixture
def devices():
    return read_devices(PAIR, "rows_pair")


def canvas():
    return Canvas("rows_pair", 9.6)


# schematic

def test_devices_read(devices):
    assert devices["MP2"].w == 1.0 and devices["MP2"].fingers == 2
    assert devices["MP2"].finger_width == 0.5
    assert devices["MN2"].band == "nmos" and devices["MP1"].band == "pmos"
    assert (devices["MN2"].drain, devices["MN2"].gate, devices["MN2"].source) == ("Y", "B", "MID")


@pytest.mark.parametrize("case, cell, words", [
    ("rows_garbled.cdl", "rows_garbled", "'wide' is not a number"),
    ("rows_pair.cdl", "nokit", "no .SUBCKT nokit"),
    ("no_such_file.cdl", "rows_pair", "no schematic at"),
])
def test_bad_schematic(case, cell, words):
    with pytest.raises(SchematicError, match=words):
        read_devices(CASES / case, cell)


def test_multiplier_refused():
    devices = read_devices(CASES / "rows_multiplied.cdl", "rows_multiplied")
    with pytest.raises(RowError, match="use ng"):
        Rows(canvas(), devices, ["VSS", "MN1", "Y"], [None] * 3, 1.0)


# spacing by the kit's rules

def test_column_spacing(devices):
    rows = Rows(canvas(), devices, ["VSS", "MN3", JUNCTION, "MN2", "Y", None, "VSS"],
                [None] * 7, 1.0)
    x = rows.columns
    # contact to gate 0.11 beside a 0.16 contact, poly space between two gates
    assert x[1] - x[0] == pytest.approx(0.08 + 0.11 + 0.065)
    assert x[3] - x[1] == pytest.approx(0.065 + 0.18 + 0.065)
    # two diffusions apart by the Activ space, each 0.07 past its contact
    assert x[6] - x[4] == pytest.approx(2 * (0.08 + 0.07) + 0.21)


def test_spread_moves_one_column(devices):
    plain = Rows(canvas(), devices, ["VSS", "MN1", "Y"], ["VDD", "MP1", "Y"], 1.0)
    spread = Rows(canvas(), devices, ["VSS", "MN1", "Y"], ["VDD", "MP1", "Y"], 1.0, spread={2: 0.05})
    assert spread.columns[:2] == plain.columns[:2]
    assert spread.columns[2] == pytest.approx(plain.columns[2] + 0.05)


def test_shared_gate_and_straps(devices):
    rows = Rows(canvas(), devices, ["VSS", "MN1", "Y"], ["VDD", "MP1", "Y"], 1.0)
    assert rows.gate_x("MN1") == rows.gate_x("MP1")
    assert rows.strap("nmos", "VSS").metal_bottom < template.VSS_RAIL[1]
    assert rows.strap("pmos", "VDD").metal_top > template.VDD_RAIL[0]
    assert rows.gate("MN1").top == template.NMOS_TOP
    assert rows.gate("MP1").bottom == template.PMOS_BOTTOM


# what the rows refuse

@pytest.mark.parametrize("nmos, words", [
    (["VSS", "MN1", "MID"], "sits next to strap MID"),
    (["Y", "MN2", "VSS"], "sits next to strap VSS"),
    (["VSS", "Y"], "touch"),
    (["VSS", "MN1"], "must start and end on a strap"),
    (["VSS", "MP1", "Y"], "listed on the nmos band"),
])
def test_wrong_rows(devices, nmos, words):
    with pytest.raises(RowError, match=words):
        Rows(canvas(), devices, nmos, [None] * len(nmos), 1.0)


def test_fingers_counted(devices):
    with pytest.raises(RowError, match="ng=2"):
        Rows(canvas(), devices, [None] * 3, ["VDD", "MP2", "Z"], 1.0)
    rows = Rows(canvas(), devices, [None] * 5, ["VDD", "MP2", "Z", "MP2", "VDD"], 1.0)
    assert len(rows.gate_x("MP2")) == 2


def test_every_device_drawn(devices):
    rows = Rows(canvas(), devices, ["VSS", "MN1", "Y"], ["VDD", "MP1", "Y"], 1.0)
    with pytest.raises(RowError, match="MN2, MN3, MP2"):
        check_drawn(devices, rows)


def test_finger_too_wide_for_its_band():
    wide = read_devices(PAIR, "rows_pair")
    wide["MN1"] = wide["MN1"].__class__(**{**wide["MN1"].__dict__, "w": 0.745})
    with pytest.raises(RowError, match="NMOS finger of 0.745 um does not fit the band"):
        Rows(canvas(), wide, ["VSS", "MN1", "Y"], [None] * 3, 1.0)
    exact = read_devices(PAIR, "rows_pair")
    Rows(canvas(), exact, ["VSS", "MN1", "Y"], [None] * 3, 1.0)


def test_kept_contacts(devices):
    # MN2 is 0.30 um wide, so a strap beside it can keep its contacts toward the rail
    # only where its wider part stands back from the gate by the poly space
    with pytest.raises(RowError, match="spread the column"):
        Rows(canvas(), devices, ["Y", "MN2", "MID"], [None] * 3, 1.0, keep={("nmos", 2): "outer"})
    rows = Rows(canvas(), devices, ["Y", "MN2", "MID"], [None] * 3, 1.0,
                keep={("nmos", 2): "outer"}, spread={2: 0.03})
    strap = rows.strap("nmos", "MID")
    low, high = template.KEPT_CONTACTS["nmos", "outer"]
    assert strap.bottom >= low and strap.top <= high

import pytest

from conftest import ROOT
from lipipe.schematic import read_devices

VARIANT = ROOT / "benches" / "pulse_single.sp"
SCHEMATIC = ROOT / "cells" / "lipipe_doenor4_1.cdl"
PRECHARGE = {"MPC1", "MPD1", "MPC2", "MPD2"}


def variant_devices(path, cell="doe_nor4_single_precharge"):
    """Device lines of the deck's own subcircuit, by name without the X of an instance."""
    lines, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].upper().startswith("XM"):
            lines[words[0][1:]] = " ".join(words[1:])
    if not lines:
        raise ValueError(f"{path}: no devices in {cell}")
    return lines


def schematic_lines(path):
    return {line.split()[0]: " ".join(line.split()[1:]) for line in path.read_text().splitlines()
            if line.startswith("M")}


def differences(variant, schematic):
    """Devices of the schematic, other than the precharge, that the variant lacks or draws otherwise."""
    return sorted(name for name, text in schematic.items()
                  if name not in PRECHARGE and variant.get(name) != text)


def test_single_precharge_variant_follows_the_schematic():
    variant = variant_devices(VARIANT)
    assert differences(variant, schematic_lines(SCHEMATIC)) == []

    # one device on CLK with the series pairs' total width
    pairs = read_devices(SCHEMATIC, "lipipe_doenor4_1")
    single = variant["MPC"].split()
    assert single[:4] == ["NOD", "CLK", "VDD", "VDD"]
    assert f"w={sum(pairs[name].w for name in ('MPC1', 'MPC2')):g}u" in single


def test_changed_size_is_found(tmp_path):
    changed = tmp_path / "pulse_single.sp"
    changed.write_text(VARIANT.read_text().replace("XMNN2 YB NOD MID VSS sg13_lv_nmos m=1 w=0.6u",
                                                   "XMNN2 YB NOD MID VSS sg13_lv_nmos m=1 w=0.61u"))
    assert differences(variant_devices(changed), schematic_lines(SCHEMATIC)) == ["MNN2"]


def test_deck_without_the_variant(tmp_path):
    empty = tmp_path / "pulse_single.sp"
    empty.write_text("title only\n.end\n")
    with pytest.raises(ValueError, match="no devices"):
        variant_devices(empty)


# keeper threshold copies

THRESHOLD_BENCHES = ("dclk_margin.sp", "shared_bias.sp")


def threshold_copy(path):
    """W and L in um of the deck's keeper-threshold pair, by device type."""
    sizes = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].lower() in ("xthp", "xthn"):
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            sizes[words[5]] = tuple(float(values[key].rstrip("u")) for key in ("w", "l"))
    if sorted(sizes) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise ValueError(f"{path}: no keeper-threshold pair xthp and xthn")
    return sizes


def keeper_inverter(schematic=SCHEMATIC):
    devices = read_devices(schematic, "lipipe_doenor4_1")
    return {devices[name].model: (devices[name].w, devices[name].l) for name in ("MPI", "MNI")}


@pytest.mark.parametrize("bench", THRESHOLD_BENCHES)
def test_threshold_copy_follows_the_keeper_inverter(bench):
    assert threshold_copy(ROOT / "benches" / bench) == keeper_inverter()


def test_threshold_copy_with_another_size(tmp_path):
    changed = tmp_path / "dclk_margin.sp"
    changed.write_text((ROOT / "benches" / "dclk_margin.sp").read_text()
                       .replace("xthn th th 0 0 sg13_lv_nmos w=0.3u", "xthn th th 0 0 sg13_lv_nmos w=0.35u"))
    assert threshold_copy(changed) != keeper_inverter()


def test_deck_without_a_threshold_copy(tmp_path):
    empty = tmp_path / "dclk_margin.sp"
    empty.write_text("title only\n.end\n")
    with pytest.raises(ValueError, match="no keeper-threshold pair"):
        threshold_copy(empty)

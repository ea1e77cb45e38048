"""Layer numbers and design-rule values of IHP SG13G2, read from c4m-pdk-ihpsg13g2.

The generators never spell a layer number or a rule value themselves. What the
PDKMaster technology does not hold (end caps, the 45-degree rules, pSD to gate)
is taken from the kit's own DRC rule tables and named after its rule.
"""

from dataclasses import dataclass
from functools import lru_cache


@dataclass(frozen=True)
class Rules:
    grid: float
    activ_width: float
    activ_space: float
    poly_width: float
    poly_space: float
    poly_endcap: float
    poly_to_activ: float
    cont_size: float
    cont_space: float
    cont_activ_enclosure: float
    cont_poly_enclosure: float
    cont_to_gate: float
    polycont_to_activ: float
    metal1_width: float
    metal1_space: float
    metal1_area: float
    metal1_endcap: float
    metal2_width: float
    metal2_space: float
    metal2_area: float
    metal3_width: float
    metal3_space: float
    via1_size: float
    via1_space: float
    via1_metal1_enclosure: float
    via1_metal1_endcap: float
    via1_metal2_enclosure: float
    via1_metal2_endcap: float
    via2_size: float
    via2_metal2_enclosure: float
    via2_metal2_endcap: float
    via2_metal3_enclosure: float
    via2_metal3_endcap: float
    psd_gate_enclosure: float
    psd_to_nfet_gate: float


LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal2", "Metal2.pin",
    "Via1", "Via2", "Metal3", "Metal3.pin", "pSD", "NWell",
)


def _pdk():
    from c4m.pdk import ihpsg13g2
    return ihpsg13g2


def _enclosure(value):
    # PDKMaster gives an enclosure as one value or as (side, end cap)
    spec = value.spec
    if isinstance(spec, tuple):
        return float(spec[0]), float(spec[1])
    return float(spec), float(spec)


@lru_cache(maxsize=1)
def layers():
    """(layer, datatype) for every layer we draw, plus text layers and prBoundary."""
    pdk = _pdk()
    table = {name: tuple(pdk.gds_layers[name]) for name in LAYER_NAMES}
    for name in ("Metal1.pin", "Metal2.pin", "Metal3.pin"):
        table[name + ".text"] = tuple(pdk.textgds_layers[name])
    # The kit's cells and LEF-to-GDS maps carry the outline on 189/4, while the
    # PDKMaster technology names 189/0, so we follow the kit here.
    table["prBoundary"] = (pdk.gds_layers["prBoundary"][0], 4)
    return table


@lru_cache(maxsize=1)
def rules():
    prims = _pdk().tech.primitives
    activ, poly = prims["Activ"], prims["GatPoly"]
    cont, via1, via2 = prims["Cont"], prims["Via1"], prims["Via2"]
    metal1, metal2, metal3 = prims["Metal1"], prims["Metal2"], prims["Metal3"]
    gate = prims["lvmosgate"]

    cont_activ, cont_poly = (_enclosure(e)[0] for e in cont.min_bottom_enclosure)
    metal1_side, metal1_end = _enclosure(cont.min_top_enclosure[0])
    v1_m1 = _enclosure(via1.min_bottom_enclosure[0])
    v1_m2 = _enclosure(via1.min_top_enclosure[0])
    v2_m2 = _enclosure(via2.min_bottom_enclosure[0])
    v2_m3 = _enclosure(via2.min_top_enclosure[0])

    spacing = {}
    for prim in prims:
        if type(prim).__name__ == "Spacing":
            spacing[prim.name] = float(prim.min_space)

    return Rules(
        grid=float(_pdk().tech.grid),
        activ_width=float(activ.min_width),
        activ_space=float(activ.min_space),
        poly_width=float(poly.min_width),
        poly_space=float(poly.min_space),
        poly_endcap=float(gate.min_polyactive_extension),
        poly_to_activ=spacing["Spacing(Activ,GatPoly,0.07)"],
        cont_size=float(cont.width),
        cont_space=float(cont.min_space),
        cont_activ_enclosure=cont_activ,
        cont_poly_enclosure=cont_poly,
        cont_to_gate=float(gate.min_contactgate_space),
        polycont_to_activ=spacing["Spacing(Cont,Activ,0.14)"],
        metal1_width=float(metal1.min_width),
        metal1_space=float(metal1.min_space),
        metal1_area=float(metal1.min_area),
        metal1_endcap=metal1_end,
        metal2_width=float(metal2.min_width),
        metal2_space=float(metal2.min_space),
        metal2_area=float(metal2.min_area),
        metal3_width=float(metal3.min_width),
        metal3_space=float(metal3.min_space),
        via1_size=float(via1.width),
        via1_space=float(via1.min_space),
        via1_metal1_enclosure=v1_m1[0],
        via1_metal1_endcap=v1_m1[1],
        via1_metal2_enclosure=v1_m2[0],
        via1_metal2_endcap=v1_m2[1],
        via2_size=float(via2.width),
        via2_metal2_enclosure=v2_m2[0],
        via2_metal2_endcap=v2_m2[1],
        via2_metal3_enclosure=v2_m3[0],
        via2_metal3_endcap=v2_m3[1],
        psd_gate_enclosure=0.30,   # pSD.i, not in the PDKMaster technology
        psd_to_nfet_gate=spacing["Spacing(gate:mosfet:sg13g2_lv_nmos,pSD,0.3)"],
    )

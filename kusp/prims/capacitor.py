import math

import klayout.db as db

from .. import kit as kitmod
from ..component import Component
from ..kit import format_um
from .device import _check_count, _tag, check_size

MODEL = "cap_cmim"
PCELL = "cmim"
MIN_SIDE_UM = 2.5  # under two TopVia1 a side the PCell draws a top plate of 1.26 um, below TopMetal1's 1.64 um (TM1.a)
MAX_SIDE_UM = 75.0  # 75 um by 75 um is the kit's largest MIM area, 5625 um2 (Mim.g)
MAX_UNITS = 16


def capacitor(w="10u", l="10u", units=1, columns=None, name=None, kit=None):
    """A MIM capacitor of units, each the kit's cmim PCell of w by l, in parallel in a grid,
    ports PLUS (the top plate, TopMetal1) and MINUS (the bottom plate, Metal5).

    w and l (2.5u to 75u) lie on the kit's 5 nm grid; units runs from 1 to 16, in columns
    (default: the most of a near-square grid) that fill rows from the bottom. The units'
    bottom plates abut into one Metal5 plate and one TopMetal1 plate joins their top plates;
    LVS merges the parallel units into one device of units times the unit's capacitance.
    """
    kit = kit or kitmod.get()
    floor = f"{MIN_SIDE_UM:g} um, where the top plate is narrower than TopMetal1's minimum"
    width = check_size(kit, w, "w", MIN_SIDE_UM, MAX_SIDE_UM, floor)
    length = check_size(kit, l, "l", MIN_SIDE_UM, MAX_SIDE_UM, floor)
    units = _check_count(units, "units", 1, MAX_UNITS)
    columns = _check_count(columns if columns is not None else math.ceil(math.sqrt(units)), "columns", 1, units)
    unique = name is None
    name = name or f"cmim_w{_tag(width)}_l{_tag(length)}_u{units}"

    comp = Component(name, kit, unique=unique)
    params = {"w": format_um(width), "l": format_um(length)}
    enclosure = kit.rule("Mim_c")  # the bottom plate around the MIM
    pitch_x = kit.snap_up(width + 2 * enclosure)
    pitch_y = kit.snap_up(length + 2 * enclosure)
    tops = []
    bottoms = []
    for index in range(units):
        pcell = kit.pcell(comp.layout, PCELL, params)
        x, y = (index % columns) * pitch_x, (index // columns) * pitch_y
        trans = db.DCplxTrans(1.0, 0.0, False, x, y)
        comp.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        for layer, found in (("TopMetal1", tops), ("Metal5", bottoms)):
            boxes = [trans * item.shape().dbbox().transformed(item.dtrans()) for item in pcell.begin_shapes_rec(comp.layer(layer)) if item.shape().is_box()]
            if len(boxes) != 1:
                raise kitmod.KitError(f"the {PCELL} PCell with {params} drew {len(boxes)} {layer} plates, not 1")
            found.append(boxes[0])
    top = db.DBox()
    bottom = db.DBox()
    for box in tops:
        top += box
    for box in bottoms:
        bottom += box
    comp.rect("TopMetal1", top)
    comp.rect("Metal5", bottom)
    comp.add_port("PLUS", "TopMetal1", tops[0])
    comp.add_port("MINUS", "Metal5", db.DBox(bottoms[0].left, bottoms[0].bottom, bottoms[0].right, tops[0].bottom))
    for index in range(units):
        comp.add_device(f"XC{index + 1}", ["PLUS", "MINUS"], MODEL, w=params["w"], l=params["l"])
    comp.info.update(capacitor=dict(w=width, l=length, units=units, columns=columns))
    return comp

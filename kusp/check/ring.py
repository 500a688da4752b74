import klayout.db as db

from . import Finding
from .extract import device_cells, own


def ring(layout, top, kit):
    """Every cell that draws tie Activ of its own around devices holds one closed ring, every device
    lies inside it, and no device of the top cell lies outside every ring."""
    findings = []
    units = device_cells(layout, kit)
    gated = _cells_with_gates(layout, units)
    # A child that holds a resistor or capacitor body is a cell of its own (a resistor in its
    # ring), not a tie of its parent; its ties are checked in it.
    held = gated | _cells_with_layers(layout, kit, ("PolyRes", "MIM"))
    covered = {}  # cell index -> what its ring covers, in its own frame
    for index in [top.cell_index()] + list(top.called_cells()):
        cell = layout.cell(index)
        if index in units:
            continue
        ties = _ties(layout, cell, kit, held)
        if ties.is_empty():
            continue
        channel = _gates(layout, cell, kit)
        if channel.is_empty():
            continue
        pieces = list(ties.each_merged())
        closed = [piece for piece in pieces if piece.holes() == 1]
        centre = ties.bbox().to_dtype(layout.dbu).center()
        if len(pieces) != 1 or len(closed) != 1:
            holes = sum(piece.holes() for piece in pieces)
            findings.append(
                Finding("ring", cell.name, centre.x, centre.y, f"the ring is {len(pieces)} piece(s) with {holes} hole(s), not one closed loop")
            )
            # reported once here, not again as devices without a ring
            covered[index] = db.Region(ties.bbox())
            continue
        hole = db.Region(db.Polygon(list(closed[0].each_point_hole(0))))
        outside = channel - hole
        covered[index] = hole + outside
        for polygon in outside.each_merged():
            place = polygon.bbox().to_dtype(layout.dbu).center()
            findings.append(Finding("ring", cell.name, place.x, place.y, "a device lies outside the ring"))

    # DEVICES IN NO RING
    inside = _placed(layout, top, covered, db.ICplxTrans())
    bare = list((_gates(layout, top, kit) - inside).each_merged())
    if bare:
        place = bare[0].bbox().to_dtype(layout.dbu).center()
        findings.append(Finding("ring", top.name, place.x, place.y, f"{len(bare)} gate(s) lie inside no ring, so nothing ties their body"))
    return findings


def _placed(layout, cell, covered, trans):
    """The regions of covered, for cell and every cell under it, in the frame that trans maps to."""
    region = covered[cell.cell_index()].transformed(trans) if cell.cell_index() in covered else db.Region()
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for each in instance.cell_inst.each_cplx_trans():
            region += _placed(layout, child, covered, trans * each)
    return region


def _cells_with_gates(layout, units):
    """Cells whose subtree holds a gate."""
    found = set(units)
    for cell in layout.each_cell_bottom_up():
        cell_object = layout.cell(cell)
        if any(child in found for child in cell_object.each_child_cell()):
            found.add(cell)
    return found


def _cells_with_layers(layout, kit, names):
    """Cells whose subtree draws any of the named layers."""
    indexes = []
    for name in names:
        number, datatype = kit.layer(name)
        index = layout.find_layer(number, datatype)
        if index is not None:
            indexes.append(index)
    found = set()
    for cell in layout.each_cell_bottom_up():
        cell_object = layout.cell(cell)
        if any(not cell_object.shapes(index).is_empty() for index in indexes) or any(child in found for child in cell_object.each_child_cell()):
            found.add(cell)
    return found


def _ties(layout, cell, kit, gated):
    """Activ of the cell itself and of its children that hold no gate, merged."""
    number, datatype = kit.layer("Activ")
    index = layout.find_layer(number, datatype)
    region = own(layout, cell, kit, "Activ")
    if index is not None:
        for instance in cell.each_inst():
            if instance.cell_index in gated:
                continue
            child = db.Region(layout.cell(instance.cell_index).begin_shapes_rec(index))
            region += child.transformed(instance.cplx_trans)
    return region.merged()


def _gates(layout, cell, kit):
    regions = {}
    for name in ("GatPoly", "Activ"):
        number, datatype = kit.layer(name)
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    return regions["GatPoly"] & regions["Activ"]

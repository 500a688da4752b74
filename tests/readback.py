import klayout.db as db

from kusp.kit import parse_um


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, kit, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gates(layout, cell, kit):
    """Gate areas (GatPoly over Activ) of the flattened cell, as boxes in um."""
    channel = region(layout, cell, kit, "GatPoly") & region(layout, cell, kit, "Activ")
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in channel.each_merged()], channel


def devices(component):
    """Every device line below a component, as (element, finger width, length, fingers)."""
    found = []
    for element in component.elements:
        if element.child is not None:
            found += devices(element.child)
        else:
            fingers = int(element.params["ng"])
            found.append((element, parse_um(element.params["w"]) / fingers, parse_um(element.params["l"]), fingers))
    return found


def pin_labels(layout, cell, kit, purpose="pin"):
    """Labels on pin layers (or on the text layers, purpose "text") in the top cell only, as
    name -> metal."""
    labels = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        index = layout.find_layer(*kit.layer(f"{metal}.{purpose}"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp.to_dtype(layout.dbu)))
    return labels


def rings(layout, cell, kit):
    """Merged Activ polygons with holes, each as (polygon, region of its holes)."""
    found = []
    for polygon in region(layout, cell, kit, "Activ").each_merged():
        if polygon.holes():
            holes = db.Region()
            for index in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
            found.append((polygon, holes))
    return found

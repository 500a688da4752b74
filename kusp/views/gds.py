from pathlib import Path

import klayout.db as db


def write(component, path):
    """Write a component's cell and its children, with a labelled metal pin for every port in the
    top cell: the pin shape and its label on the metal's pin layer, which Magic reads, and the
    label again on its text layer, which the kit's KLayout LVS deck reads."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    cell = component.cell
    added = []
    for port in component.ports.values():
        if port.layer is None:
            continue
        pin = component.layer(f"{port.layer}.pin")
        centre = port.box.center()
        added.append((pin, cell.shapes(pin).insert(port.box)))
        added.append((pin, cell.shapes(pin).insert(db.DText(port.net, centre.x, centre.y))))
        text = component.layer(f"{port.layer}.text")
        added.append((text, cell.shapes(text).insert(db.DText(port.net, centre.x, centre.y))))
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(cell.cell_index())
        component.layout.write(str(path), options)
    finally:
        for layer, shape in added:
            cell.shapes(layer).erase(shape)
    return path

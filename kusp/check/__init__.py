from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    """The input of a check cannot be read, so the check cannot run."""


@dataclass
class Finding:
    check: str
    cell: str
    x: float  # um, in the frame of the named cell
    y: float
    text: str

    def line(self):
        return f"{self.check}: {self.cell} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


def load(path, top=None):
    """Read a GDS file and return (layout, top cell); a missing file, garbled data or a missing top cell fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, so the cell to check must be named")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise CheckError(f"{path} has no cell named {top}")
    return layout, cell


def layer_region(layout, cell, kit, name):
    """The merged shapes of a kit layer under a cell, flattened, in the cell's frame."""
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def summary(check, findings, cells):
    if findings:
        return f"{check}: FAIL, {len(findings)} finding(s) in {cells} cell(s)"
    return f"{check}: pass, {cells} cell(s)"

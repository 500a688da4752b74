from dataclasses import dataclass

from . import Finding
from .extract import array_cells, devices


@dataclass
class Array:
    cell: str
    rows: list  # lists of Device, bottom row first

    @property
    def devices(self):
        return [device for row in self.rows for device in row]


def arrays(layout, top, kit):
    """The arrays of a drawing, found from the drawn devices alone.

    Rows are the cells that place unit devices; each cell that places rows is extracted whole,
    its devices are grouped into rows by their gate spans, and rows that share a device class
    form one array. Rows of dummies alone join the nearest array. A group of one device class
    (a lone device) is no array.
    """
    rows_cells = array_cells(layout, top, kit)
    row_indexes = {cell.cell_index() for cell in rows_cells}
    holders = {}
    for cell in rows_cells:
        parents = [layout.cell(index) for index in cell.each_parent_cell()]
        parents = [parent for parent in parents if parent.cell_index() == top.cell_index() or parent.cell_index() in top.called_cells()]
        for holder in parents or [cell]:
            if holder.cell_index() not in row_indexes or holder is cell:
                holders[holder.cell_index()] = holder
    found = []
    for holder in sorted(holders.values(), key=lambda cell: cell.name):
        found += _split(holder.name, _rows(devices(layout, holder, kit)))
    return found


def centroid(layout, top, kit):
    """Every device class of every array, dummies included, has its centroid at the array centre within one grid step."""
    findings = []
    limit = kit.grid
    for array in arrays(layout, top, kit):
        members = array.devices
        extent = members[0].box()
        for device in members[1:]:
            extent += device.box()
        centre = extent.center()
        offsets = []
        for key, group in sorted(_classes(members).items()):
            area = sum(device.area for device in group)
            x = sum(device.x * device.area for device in group) / area
            y = sum(device.y * device.area for device in group) / area
            offsets.append((max(abs(x - centre.x), abs(y - centre.y)), x - centre.x, y - centre.y, key, len(group)))
        off = [item for item in offsets if item[0] > limit + 1e-9]
        if off:
            _, dx, dy, key, count = max(off)
            findings.append(
                Finding(
                    "centroid",
                    array.cell,
                    centre.x + dx,
                    centre.y + dy,
                    f"{_describe(key)} ({count} gates) has its centroid ({dx:+.3f}, {dy:+.3f}) um from the array centre, "
                    f"limit {limit:g} um; {len(off)} of {len(offsets)} classes off",
                )
            )
    return findings


def dummies(layout, top, kit):
    """Every row of every array ends in a dummy device at both ends."""
    findings = []
    for array in arrays(layout, top, kit):
        for row in array.rows:
            row = sorted(row, key=lambda device: device.x)
            for end, device in (("left", row[0]), ("right", row[-1])):
                if not device.dummy:
                    findings.append(
                        Finding("dummies", array.cell, device.x, device.y, f"the row ends on the {end} in an active device, not a dummy")
                    )
    return findings


def _split(cell, rows):
    """Rows that share a device class, joined into arrays; rows of dummies alone go to the nearest."""
    keys = [{device.key for device in row if not device.dummy} for row in rows]
    groups = []
    for index, row_keys in enumerate(keys):
        if not row_keys:
            continue
        joined = [group for group in groups if any(keys[other] & row_keys for other in group)]
        merged = {index}.union(*joined) if joined else {index}
        groups = [group for group in groups if group not in joined] + [merged]
    if not groups:
        return []
    for index, row_keys in enumerate(keys):
        if row_keys:
            continue
        nearest = min(groups, key=lambda group: min(abs(index - other) for other in group))
        nearest.add(index)
    found = []
    for group in sorted(groups, key=min):
        array = Array(cell, [rows[index] for index in sorted(group)])
        if len(_classes(array.devices)) >= 2:
            found.append(array)
    return found


def _classes(members):
    classes = {}
    for device in members:
        classes.setdefault(device.key, []).append(device)
    return classes


def _describe(key):
    if key == ("dummy",):
        return "the dummy class"
    gate, *diffusion = key
    return f"the class with gate net {gate} and diffusion nets {', '.join(diffusion)}"


def _rows(found):
    """Devices grouped into rows by overlapping gate spans in y, bottom first."""
    rows = []
    for device in sorted(found, key=lambda item: item.y):
        bottom, top = device.y - device.w / 2, device.y + device.w / 2
        if rows and bottom < rows[-1][1]:
            rows[-1][1] = max(rows[-1][1], top)
            rows[-1][2].append(device)
        else:
            rows.append([bottom, top, [device]])
    return [row for _, _, row in rows]

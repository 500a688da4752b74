from dataclasses import dataclass

import klayout.db as db

from . import CheckError

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


@dataclass
class Device:
    kind: str  # nmos or pmos
    x: float  # gate centre, um
    y: float
    w: float
    l: float
    source: str
    gate: str
    drain: str

    @property
    def area(self):
        return self.w * self.l

    @property
    def dummy(self):
        return self.source == self.gate == self.drain

    @property
    def key(self):
        """Devices of one class share gate and diffusion nets, whichever side is the source."""
        return ("dummy",) if self.dummy else (self.gate, *sorted((self.source, self.drain)))

    def box(self):
        return db.DBox(self.x - self.l / 2, self.y - self.w / 2, self.x + self.l / 2, self.y + self.w / 2)


def devices(layout, cell, kit):
    """Every gate finger under cell as a device with its terminal nets, read from the drawn shapes."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        number, datatype = kit.layer(name)
        return l2n.make_layer(layout.layer(number, datatype), name)

    activ, poly, nwell, implant, contact = (layer(name) for name in ("Activ", "GatPoly", "NWell", "pSD", "Cont"))
    metals = [layer(name) for name in METALS]
    vias = [layer(name) for name in VIAS]

    # DEVICES
    gate = activ & poly
    diffusion = activ - poly
    n_diffusion = diffusion - nwell - implant
    p_diffusion = (diffusion & nwell) & implant
    ties = (diffusion & implant) - nwell + ((diffusion & nwell) - implant)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"), {"SD": n_diffusion, "G": gate - nwell, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pmos"), {"SD": p_diffusion, "G": gate & nwell, "P": poly})

    # CONNECTIVITY
    for item in [poly, n_diffusion, p_diffusion, ties, contact] + metals + vias:
        l2n.connect(item)
    for item in (poly, n_diffusion, p_diffusion, ties):
        l2n.connect(item, contact)
    l2n.connect(contact, metals[0])
    for index, via in enumerate(vias):
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])
    # A row joined to the rest only one level up (a dummy row, whose bulk meets the ring
    # there) is a floating subcircuit here, which KLayout would leave out of the netlist.
    l2n.include_floating_subcircuits = True
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()

    circuit = netlist.circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"the extraction of {cell.name} gave no circuit")
    found = []
    for device in circuit.each_device():
        nets = []
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            nets.append(net.expanded_name() if net is not None else f"open:{device.expanded_name()}:{terminal}")
        centre = device.trans.disp
        found.append(
            Device(device.device_class().name, centre.x, centre.y, device.parameter("W"), device.parameter("L"), *nets)
        )
    return found


def device_cells(layout, kit):
    """Indexes of cells that draw a gate (GatPoly over Activ) in their own shapes."""
    return {cell.cell_index() for cell in layout.each_cell() if not own_gates(layout, cell, kit).is_empty()}


def own_gates(layout, cell, kit):
    return own(layout, cell, kit, "GatPoly") & own(layout, cell, kit, "Activ")


def own(layout, cell, kit, name):
    """A layer's shapes drawn in the cell itself, without its children."""
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def array_cells(layout, top, kit):
    """Cells under top, top included, that place unit devices directly: the arrays of the drawing."""
    units = device_cells(layout, kit)
    found = []
    for index in [top.cell_index()] + list(top.called_cells()):
        cell = layout.cell(index)
        children = {instance.cell_index for instance in cell.each_inst()}
        if children & units:
            found.append(cell)
    return sorted(found, key=lambda cell: cell.name)

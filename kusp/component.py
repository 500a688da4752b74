from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit as kitmod

BODILESS = {"cap_cmim"}  # device models with no bulk terminal, which no ring ties


@dataclass
class Port:
    net: str
    layer: str  # metal name such as "Metal2", or None for a bulk reached through substrate or well
    box: db.DBox  # um, in the component's own frame

    def moved(self, trans, net=None):
        return Port(net or self.net, self.layer, None if self.box is None else trans * self.box)


@dataclass
class Element:
    """One SPICE line: a device or a subcircuit instance."""

    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)
    child: "Component" = None

    def line(self):
        params = "".join(f" {key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nets)} {self.model}{params}"


class Component:
    """A drawn cell with named ports and the SPICE subcircuit of what it draws."""

    def __init__(self, name, kit=None, unique=False, drawn=True):
        self.kit = kit or kitmod.get()
        self.layout = self.kit.layout
        self.drawn = drawn
        if not drawn:
            self.name = name
            self.cell = None
            self.ports = {}
            self.elements = []
            self.rails = []
            self.info = {}
            self.ring = None
            return
        if unique:
            base, count = name, 1
            while self.layout.has_cell(name):
                count += 1
                name = f"{base}_{count}"
        elif self.layout.has_cell(name):
            raise ValueError(f"a cell named {name} exists already in this layout")
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.ports = {}
        self.elements = []
        self.rails = []  # (net, metal, box) that a guard ring may strap to
        self.info = {}
        self.ring = None  # "ptap" or "ntap" where this cell's ring ties the bulk of all it holds

    # DRAWING

    def layer(self, name):
        return self.kit.layer_index(self.layout, name)

    def rect(self, layer, box):
        box = db.DBox(*box) if not isinstance(box, db.DBox) else box
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def place(self, child, x=0.0, y=0.0, mirror=False):
        """Place a child component's cell and return the transformation used."""
        if child.layout is not self.layout:
            raise ValueError(f"{child.name} was drawn in another layout")
        trans = db.DCplxTrans(1.0, 0.0, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))
        return trans

    def bbox(self):
        return self.cell.dbbox()

    # NETLIST

    def add_port(self, name, layer, box):
        if name in self.ports:
            raise ValueError(f"{self.name} has port {name} already")
        if box is not None and not isinstance(box, db.DBox):
            box = db.DBox(*box)
        self.ports[name] = Port(name, layer, box)

    def add_element(self, element):
        if any(other.name == element.name for other in self.elements):
            raise ValueError(f"{self.name} has element {element.name} already")
        self.elements.append(element)

    def add_device(self, name, nets, model, **params):
        self.add_element(Element(name, list(nets), model, params))

    def add_instance(self, name, child, nets):
        if len(nets) != len(child.ports):
            raise ValueError(f"{name}: {child.name} has {len(child.ports)} ports, {len(nets)} nets given")
        self.add_element(Element(name, list(nets), child.name, child=child))

    def subcircuits(self):
        """This component's subcircuit and those of its children, children first."""
        order = []
        for element in self.elements:
            if element.child is not None:
                for sub in element.child.subcircuits():
                    if sub not in order:
                        order.append(sub)
        order.append(self)
        return order

    def subckt_text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [element.line() for element in self.elements]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def spice(self, command=None):
        from .views import spice

        return spice.text(self, command)

    def untied(self):
        """Cells under this one that draw devices whose bulk no ring ties."""
        if self.ring:
            return []
        found = [self.name] if any(element.child is None and element.model not in BODILESS for element in self.elements) else []
        for element in self.elements:
            if element.child is not None:
                found += [name for name in element.child.untied() if name not in found]
        return found

    # VIEWS

    def write(self, folder, command=None):
        """Write NAME.spice, NAME.gds, NAME.lef and NAME.sym into folder (a schematic alone writes
        NAME.spice and NAME.sym); a cell whose devices have no body tie is refused."""
        from .views import gds, lef, spice, symbol

        folder = Path(folder)
        if not self.drawn:
            return {
                "spice": spice.write(self, folder / f"{self.name}.spice", command),
                "sym": symbol.write(self, folder / f"{self.name}.sym", command),
            }
        untied = self.untied()
        if untied:
            raise ValueError(
                f"{self.name} has no body tie for the devices of {', '.join(untied)}, so it is neither DRC- nor "
                f"LVS-clean alone; draw it inside kusp.prims.guard_ring before writing it"
            )
        folder = Path(folder)
        return {
            "spice": spice.write(self, folder / f"{self.name}.spice", command),
            "gds": gds.write(self, folder / f"{self.name}.gds"),
            "lef": lef.write(self, folder / f"{self.name}.lef", command),
            "sym": symbol.write(self, folder / f"{self.name}.sym", command),
        }

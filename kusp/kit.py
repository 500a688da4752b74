import json
import math
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import cached_property
from pathlib import Path

import klayout.db as db

KIT_NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DEVICE_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

SIZE_PATTERN = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*$")
SIZE_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class KitError(Exception):
    pass


class SizeError(ValueError):
    pass


def parse_um(value, what="size"):
    """Return a length in um from a SPICE-style string such as "4u" or "130n"."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        raise SizeError(f"{what} {value!r} has no unit; give it as a string such as '4u'")
    if not isinstance(value, str):
        raise SizeError(f"{what} {value!r} is not a size string")
    match = SIZE_PATTERN.match(value)
    if not match or match.group(2).lower() not in SIZE_SCALE or match.group(2) == "":
        raise SizeError(f"{what} {value!r} does not parse as a size (examples: '4u', '130n')")
    return float(match.group(1)) * SIZE_SCALE[match.group(2).lower()] * 1e6


def format_um(value):
    """Format a length in um for SPICE, exact to 1 nm."""
    nm = round(value * 1000)
    if nm % 1000 == 0:
        return f"{nm // 1000}u"
    return f"{nm / 1000:.3f}".rstrip("0") + "u"


class Kit:
    def __init__(self, name=None, root=None):
        name = name or os.environ.get("PDK") or KIT_NAME
        if name != KIT_NAME:
            raise KitError(f"kit '{name}' is not supported: kusp draws for {KIT_NAME} (set PDK={KIT_NAME})")
        root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
        if not (root / "libs.tech" / "klayout").is_dir():
            raise KitError(f"kit '{name}' not found under {root.parent} (set PDK_ROOT)")
        self.name = name
        self.root = root
        self.klayout = root / "libs.tech" / "klayout"
        self._layout = None

    # KIT FILES

    @cached_property
    def layers(self):
        """Layer name such as 'Metal1.pin' to (layer, datatype), from the kit's layer properties."""
        tree = ElementTree.parse(self.klayout / "tech" / f"{TECHNOLOGY}.lyp")
        layers = {}
        for props in tree.iter("properties"):
            name = props.findtext("name")
            source = props.findtext("source")
            if not name or not source or "/" not in source:
                continue
            number, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(number), int(datatype))
        if "Metal1.drawing" not in layers:
            raise KitError(f"no Metal1.drawing in {TECHNOLOGY}.lyp")
        return layers

    @cached_property
    def rules(self):
        """Rule values of the kit's DRC deck, completed by those of its PCell technology file."""
        pcells = self.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        deck = self.klayout / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        rules = dict(json.loads(pcells.read_text())["techParams"])
        rules.update(json.loads(deck.read_text())["drc_rules"])
        return rules

    def rule(self, name):
        """A rule value in um, such as rule('M1_b') for the Metal1 spacing."""
        try:
            return float(self.rules[name])
        except (KeyError, TypeError, ValueError):
            raise KitError(f"the kit states no rule {name}") from None

    @property
    def grid(self):
        return self.rule("grid")

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"the kit has no layer {name}") from None

    # LAYOUT

    def new_layout(self):
        load_pcells(self.klayout)
        layout = db.Layout()
        layout.technology_name = TECHNOLOGY
        layout.dbu = 0.001
        return layout

    @property
    def layout(self):
        """The layout that every component of this kit is drawn in."""
        if self._layout is None:
            self._layout = self.new_layout()
        return self._layout

    def layer_index(self, layout, name):
        number, datatype = self.layer(name)
        return layout.layer(number, datatype)

    def pcell(self, layout, name, params):
        cell = layout.create_cell(name, PCELL_LIBRARY, params)
        if cell is None:
            raise KitError(f"{PCELL_LIBRARY} has no PCell {name}")
        return cell

    def snap(self, value):
        step = self.grid
        return round(round(value / step) * step, 6)

    def snap_down(self, value):
        step = self.grid
        return round(math.floor(value / step + 1e-6) * step, 6)

    def snap_up(self, value):
        step = self.grid
        return round(math.ceil(value / step - 1e-6) * step, 6)


_LOADED = {}


def load_pcells(klayout_dir):
    """Load the kit's SG13_dev PCell library into the standalone klayout module, once."""
    key = str(klayout_dir)
    if key in _LOADED:
        return
    for path in (klayout_dir / "python", klayout_dir / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    if not db.Technology.has_technology(TECHNOLOGY):
        technology = db.Technology.create_technology(TECHNOLOGY)
        technology.load(str(klayout_dir / "tech" / f"{TECHNOLOGY}.lyt"))
    # The PCell library preprocesses some modules into fixed names under the temporary
    # folder, so builds running side by side (signoff's faults) would race; each load
    # gets a folder of its own.
    previous = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="kusp_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = previous

    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        raise KitError(f"{PCELL_LIBRARY} did not load from {klayout_dir}")
    _LOADED[key] = True


_DEFAULT = {}


def get(name=None):
    """The kit object, one per kit name in this process."""
    key = name or os.environ.get("PDK") or KIT_NAME
    if key not in _DEFAULT:
        _DEFAULT[key] = Kit(key)
    return _DEFAULT[key]

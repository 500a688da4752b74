from .array import common_centroid, interdigitated
from .capacitor import capacitor
from .device import device
from .diff_pair import diff_pair
from .guard_ring import guard_ring
from .mirror import mirror
from .resistor import resistor

__all__ = ["capacitor", "common_centroid", "device", "diff_pair", "guard_ring", "interdigitated", "mirror", "resistor"]

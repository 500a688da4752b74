from .device import device
from .diff_pair import diff_pair
from .guard_ring import guard_ring

__all__ = ["device", "diff_pair", "guard_ring"]

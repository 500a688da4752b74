from .array import common_centroid, interdigitated
from .device import device
from .diff_pair import diff_pair
from .guard_ring import guard_ring
from .mirror import mirror

__all__ = ["common_centroid", "device", "diff_pair", "guard_ring", "interdigitated", "mirror"]

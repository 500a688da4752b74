from . import gds, spice

__all__ = ["gds", "spice"]

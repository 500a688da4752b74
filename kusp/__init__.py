from . import blocks, kit, prims
from .component import Component, Port

__all__ = ["Component", "Port", "blocks", "kit", "prims"]

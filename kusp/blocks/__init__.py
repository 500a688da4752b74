from . import placed
from .gilbert_ds import gm_ds, quad, rf_core
from .mixer import gilbert_ds

__all__ = ["gilbert_ds", "gm_ds", "placed", "quad", "rf_core"]

from .gilbert_ds import gm_ds, quad

__all__ = ["gm_ds", "quad"]

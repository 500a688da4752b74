from . import g3

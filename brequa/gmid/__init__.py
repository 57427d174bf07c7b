# ==============================================================================
# __init__.py
# gm/ID tables: sweep and reader
# ==============================================================================
from .sweep import CORNERS, DEVICES, TEMPS_C, SweepError, sweep_all
from .table import Point, Table, TableError, load

__all__ = ["CORNERS", "DEVICES", "TEMPS_C", "Point", "SweepError", "Table", "TableError", "load",
           "sweep_all"]

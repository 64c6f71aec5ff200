"""Layout primitives and blocks for IHP SG13G2."""

from .cell import Cell, CellError, read
from .primitives.guard_ring import guard_ring
from .primitives.hbt_array import hbt_array
from .primitives.mim_array import mim_array
from .primitives.mirror import mirror
from .primitives.mos_pair import mos_pair

__all__ = ["Cell", "CellError", "read", "guard_ring", "hbt_array", "mim_array", "mirror", "mos_pair"]

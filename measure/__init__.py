# =============================================================================
# measure/__init__.py : figures from the ngspice bench outputs
# =============================================================================
from .common import MeasureError

__all__ = ["MeasureError"]

# ----------------------------------------------------------------------
# __init__.py  hamvari measurement package
# ----------------------------------------------------------------------

from . import line, raw, response, thd, trim, worst
from .raw import RawError

__all__ = ["line", "raw", "response", "thd", "trim", "worst", "RawError"]

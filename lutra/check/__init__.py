"""Layout checker"""

from .inputs import CheckError
from .run import check_slice

__all__ = ["CheckError", "check_slice"]

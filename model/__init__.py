"""Phase-domain model of the FALIX loop."""

from .errors import ModelError
from .codes import pump_code
from .loop import Loop

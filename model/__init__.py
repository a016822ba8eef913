# ===========================================================================
# __init__.py: Arnad behavioural model, static part
# ===========================================================================
from model.converter import Converter
from model.linearity import Linearity, linearity
from model.record import RecordError, read_record, write_record
from model.stage import Flash, Stage, ideal_converter

__all__ = [
    "Converter",
    "Flash",
    "Linearity",
    "RecordError",
    "Stage",
    "ideal_converter",
    "linearity",
    "read_record",
    "write_record",
]

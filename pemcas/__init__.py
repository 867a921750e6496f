# =============================================================================
# __init__.py  Pemcas measurement package
# =============================================================================

from pemcas.waveform import MeasurementError, read_show, read_table

__all__ = ["MeasurementError", "read_show", "read_table"]

"""Waveform measurements for the Falspur impulse generator benches."""

from .errors import MeasureError
from . import pulses, waves

__all__ = ["MeasureError", "pulses", "waves"]

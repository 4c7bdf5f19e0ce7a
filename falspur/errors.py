class MeasureError(ValueError):
    """A waveform file or trace that cannot give a valid figure."""

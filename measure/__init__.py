class MeasureError(Exception):
    """A file or waveform from which a figure cannot be measured."""

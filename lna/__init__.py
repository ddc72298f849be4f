class MeasurementError(ValueError):
    """A figure cannot be taken from the data that a bench wrote."""

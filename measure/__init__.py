class MeasureError(ValueError):
    pass

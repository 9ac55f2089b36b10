# Behavioural model of the front end

from measure import MeasureError, progress  # noqa: F401


class ModelError(MeasureError):
    pass

class MeasureError(Exception):
    """A figure could not be measured from the simulation results."""


class RawFileError(MeasureError):
    """A raw file is missing, incomplete or not in ngspice raw format."""


class ModelError(MeasureError):
    """The stage model cannot be formed from its parameters or its runs."""

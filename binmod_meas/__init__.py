"""Ones-density measurement of the Binmod bitstream from ngspice raw files."""


class MeasureError(Exception):
    """A run that gives no trustworthy figure."""

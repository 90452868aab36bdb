"""Figures of the channel's sign-off benches, computed from ngspice wrdata files."""


class MeasureError(ValueError):
    """Raised for input that can't give a trustworthy figure."""

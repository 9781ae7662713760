"""Temperature from the bitstream density."""

from .accuracy import FIXED_READOUT, reading


def temperature(mu, readout=FIXED_READOUT, offset_c=0.0):
    """P(mu) + d, in degrees Celsius, with the fixed read-out of every part unless given."""
    if not 0.0 < mu < 1.0:
        raise ValueError(f"mu {mu} is outside 0 to 1")
    return float(reading(mu, readout, offset_c))

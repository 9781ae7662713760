"""Temperature from the bitstream density."""

from .fixed_line import OFFSET_C, SLOPE_C


def temperature(mu, slope=SLOPE_C, offset=OFFSET_C):
    """T = A mu + B, in degrees Celsius, with the fixed line of every part unless given."""
    if not 0.0 < mu < 1.0:
        raise ValueError(f"mu {mu} is outside 0 to 1")
    return slope * mu + offset

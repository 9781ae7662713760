"""Temperature from the bitstream density."""

# Straight line through mu at -40 and 100 C, from the front end's operating point on the schematic
# at the typical corner and trim code 8 (ratio bench, mu = 0.39962 and 0.61855).
SLOPE_C = 639.47
OFFSET_C = -295.55


def temperature(mu, slope=SLOPE_C, offset=OFFSET_C):
    """T = A mu + B, in degrees Celsius."""
    if not 0.0 < mu < 1.0:
        raise ValueError(f"mu {mu} is outside 0 to 1")
    return slope * mu + offset

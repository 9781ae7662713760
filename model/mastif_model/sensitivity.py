"""How far the integrator's figures may move before the reading moves by a given amount."""

import numpy as np

from .accuracy import FIXED_READOUT, TRIM_TEMPERATURE_C, conversion_mu, reading
from .batch import GAIN_NAMES
from .figures import NOMINAL_CODE, RANGE_C, IntegratorFigures

FIGURES = GAIN_NAMES + ("eps",)
TEMPERATURES_C = np.linspace(RANGE_C[0], RANGE_C[1], 15)
# small enough to stay linear, large enough to stand above the residue correction's rounding
PROBE = 1e-4


def reading_shift(front_end, changes, temperatures_c=TEMPERATURES_C, code=NOMINAL_CODE,
                  readout=FIXED_READOUT):
    """Change of the reading (C) at each temperature when the integrator's figures move from ideal
    by changes ({figure: change}, gains as a fraction, eps per volt), before trim and without
    quantization."""
    unknown = set(changes) - set(FIGURES)
    if unknown:
        raise ValueError(f"unknown figures: {', '.join(sorted(unknown))}")
    values = {name: float(value) for name, value in changes.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("changes must be finite")
    temperatures = np.asarray(temperatures_c, dtype=float)
    moved = {name: 1.0 + value if name in GAIN_NAMES else value for name, value in values.items()}
    integrator = IntegratorFigures((RANGE_C[0], RANGE_C[1]), **moved)
    ideal = reading(conversion_mu(front_end, temperatures, code, residue=True), readout)
    shifted = reading(conversion_mu(front_end, temperatures, code, integrator, residue=True), readout)
    return shifted - ideal


def trimmed_shift(front_end, changes, temperatures_c=TEMPERATURES_C, code=NOMINAL_CODE,
                  readout=FIXED_READOUT):
    """Change of the reading (C) at each temperature when the figures move by changes both at trim
    and in use: the change less its value at 30 C, which the trim takes out to within a code."""
    temperatures = np.append(np.asarray(temperatures_c, dtype=float), TRIM_TEMPERATURE_C)
    shift = reading_shift(front_end, changes, temperatures, code, readout)
    return shift[:-1] - shift[-1]


def figure_tolerances(front_end, shift_c=0.1, temperatures_c=TEMPERATURES_C, code=NOMINAL_CODE,
                      readout=FIXED_READOUT):
    """For each gain and eps, the change that alone moves the reading by shift_c at the temperature
    where the reading is most sensitive to it."""
    if not (np.isfinite(shift_c) and shift_c > 0):
        raise ValueError("the reading shift must be positive")
    tolerances = {}
    for name in FIGURES:
        slope = np.max(np.abs(reading_shift(front_end, {name: PROBE}, temperatures_c, code, readout)))
        if not slope > 0:
            raise ValueError(f"the reading does not move with {name}")
        tolerances[name] = shift_c * PROBE / slope
    return tolerances

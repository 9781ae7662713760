"""Read-out line, trim at 30 C and the error after trim over -40 to 100 C."""

from typing import NamedTuple

import numpy as np
from scipy.optimize import minimize_scalar

from . import fixed_line
from .batch import CYCLES, corrected_mu, run_conversions
from .figures import NOMINAL_CODE, RANGE_C, TRIM_CODES

TRIM_TEMPERATURE_C = 30.0
# The sweep lands on the simple fractions of mu, where the bitstream is periodic.
GRID_STEP_C = 0.05


class Line(NamedTuple):
    """T = A mu + B, and the reading that the trim aims for with the part held at 30 C."""

    slope_c: float
    offset_c: float
    trim_reading_c: float = TRIM_TEMPERATURE_C


FIXED_LINE = Line(fixed_line.SLOPE_C, fixed_line.OFFSET_C, fixed_line.TRIM_READING_C)


def temperature_grid(step_c=GRID_STEP_C):
    """-40 to 100 C in steps of step_c, both ends included."""
    if not (np.isfinite(step_c) and step_c > 0):
        raise ValueError(f"step {step_c} C must be positive")
    points = (RANGE_C[1] - RANGE_C[0]) / step_c
    if abs(points - round(points)) > 1e-9:
        raise ValueError(f"step {step_c} C does not divide -40 to 100 C")
    return np.linspace(RANGE_C[0], RANGE_C[1], int(round(points)) + 1)


def reading(mu, line=FIXED_LINE):
    """T = A mu + B, in C."""
    mu = np.asarray(mu, dtype=float)
    if not np.all(np.isfinite(mu)) or np.any(mu <= 0) or np.any(mu >= 1):
        raise ValueError("mu must lie between 0 and 1")
    if not (np.isfinite(line.slope_c) and np.isfinite(line.offset_c) and line.slope_c > 0):
        raise ValueError(f"line {line} needs a finite, positive slope and a finite offset")
    return line.slope_c * mu + line.offset_c


def conversion_mu(front_end, temperatures_c, codes, integrator=None, weights=None, residue=False,
                  noise_rms=0.0, generator=None):
    """mu of one conversion at each temperature and trim code, as N1/4096 or residue-corrected."""
    temperatures = np.atleast_1d(np.asarray(temperatures_c, dtype=float))
    vbe, dvbe = front_end.at(temperatures, codes)
    figures = None if integrator is None else integrator.at(temperatures)
    counts, outputs = run_conversions(vbe, dvbe, CYCLES, figures, weights, noise_rms, generator)
    if residue:
        return corrected_mu(counts, outputs, vbe, dvbe, CYCLES)
    return counts / CYCLES


def nearest_code(readings, target_c=TRIM_TEMPERATURE_C):
    """The code whose reading is nearest the target, the lower one of two equally near."""
    readings = np.asarray(readings, dtype=float)
    if readings.shape != (TRIM_CODES,) or not np.all(np.isfinite(readings)):
        raise ValueError("readings need one finite value for each of the sixteen codes")
    return int(np.argmin(np.abs(readings - target_c)))


def trim_search(front_end, integrator=None, line=FIXED_LINE, weights=None,
                temperature_c=TRIM_TEMPERATURE_C, residue=False):
    """Trim code of a part held at temperature_c, and the readings of all sixteen codes.

    The code kept is the one whose reading is nearest the line's trim reading.
    """
    codes = np.arange(TRIM_CODES)
    temperatures = np.full(TRIM_CODES, float(temperature_c))
    readings = reading(conversion_mu(front_end, temperatures, codes, integrator, weights, residue),
                       line)
    if not np.isfinite(line.trim_reading_c):
        raise ValueError(f"line {line} needs a finite trim reading")
    return nearest_code(readings, line.trim_reading_c), readings


def error_curve(front_end, code, integrator=None, line=FIXED_LINE, weights=None,
                temperatures_c=None, residue=False):
    """Reading minus true temperature at one trim code, over the 0.05 C grid unless given."""
    temperatures = temperature_grid() if temperatures_c is None else np.asarray(temperatures_c,
                                                                                dtype=float)
    mu = conversion_mu(front_end, temperatures, code, integrator, weights, residue)
    return temperatures, reading(mu, line) - temperatures


def peak_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty row of finite values")
    return float(errors[np.argmax(np.abs(errors))])


def accuracy(front_end, integrator=None, line=FIXED_LINE, weights=None, temperatures_c=None,
             residue=False):
    """One part trimmed at 30 C and read from -40 to 100 C.

    Returns the trim code, the temperatures, the errors after trim and the peak error (C). With
    residue, the readings take the residue-corrected mu, which leaves out the quantization.
    """
    code, _ = trim_search(front_end, integrator, line, weights, residue=residue)
    temperatures, errors = error_curve(front_end, code, integrator, line, weights, temperatures_c,
                                       residue)
    return dict(code=code, temperatures_c=temperatures, errors_c=errors, peak_c=peak_error(errors))


def choose_line(front_end, integrator=None, code=NOMINAL_CODE, temperatures_c=None):
    """The fixed line, from a nominal part at its nominal code.

    The offset makes that part read exactly 30 C at 30 C at the nominal code, and the slope then
    gives the least peak |error| over the grid. The trim reading is 30 C less the middle of that
    part's error curve, so the trim search moves the nominal part's curvature error to be centred
    on zero, to within a trim step. The trim holds the error
    at 30 C, the middle of the range, to zero, and a slope only adds a part that is odd about
    30 C. So the peak positive and peak negative errors come out equal only where the curvature
    error is odd about 30 C, and a bow that is even about it ends with its two ends equal. The
    residue-corrected mu is used, so quantization does not move the line.
    """
    temperatures = temperature_grid() if temperatures_c is None else np.asarray(temperatures_c,
                                                                                dtype=float)
    mu = conversion_mu(front_end, np.append(temperatures, TRIM_TEMPERATURE_C), code, integrator,
                       residue=True)
    mu, mu_trim = mu[:-1], mu[-1]
    rise = mu - mu_trim
    span = temperatures - TRIM_TEMPERATURE_C
    ends = np.argmin(temperatures), np.argmax(temperatures)
    chord = (temperatures[ends[1]] - temperatures[ends[0]]) / (mu[ends[1]] - mu[ends[0]])
    if not chord > 0:
        raise ValueError("mu must rise with temperature")

    result = minimize_scalar(lambda slope: np.max(np.abs(slope * rise - span)),
                             bounds=(0.8 * chord, 1.2 * chord), method="bounded",
                             options=dict(xatol=1e-9 * chord))
    slope = float(result.x)
    errors = slope * rise - span
    centre = (errors.max() + errors.min()) / 2
    return Line(slope, TRIM_TEMPERATURE_C - slope * float(mu_trim), TRIM_TEMPERATURE_C - centre)

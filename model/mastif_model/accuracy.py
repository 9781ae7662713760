"""Fixed read-out polynomial, two-part trim at 30 C and the error after trim over -40 to 100 C."""

from typing import NamedTuple

import numpy as np
from scipy.optimize import linprog

from . import fixed_readout
from .batch import CYCLES, corrected_mu, run_conversions
from .figures import NOMINAL_CODE, RANGE_C, TRIM_CODES

TRIM_TEMPERATURE_C = 30.0
# The sweep lands on the simple fractions of mu, where the bitstream is periodic.
GRID_STEP_C = 0.05
ORDERS = range(1, 6)
OFFSET_STEP_C = 0.01


class Readout(NamedTuple):
    """T = 30 + a1 x + a2 x^2 + ... with x = mu - mu0, and the reading that the trim aims for."""

    mu0: float
    coefficients: tuple
    trim_reading_c: float = TRIM_TEMPERATURE_C

    @property
    def slope_c(self):
        return self.coefficients[0]

    @property
    def order(self):
        return len(self.coefficients)


FIXED_READOUT = Readout(fixed_readout.MU0, tuple(fixed_readout.COEFFICIENTS_C))


def check_readout(readout):
    coefficients = np.asarray(readout.coefficients, dtype=float)
    if coefficients.ndim != 1 or coefficients.size not in ORDERS:
        raise ValueError(f"read-out {readout} needs one to five coefficients")
    if not (np.all(np.isfinite(coefficients)) and coefficients[0] > 0):
        raise ValueError(f"read-out {readout} needs finite coefficients and a positive slope")
    if not (np.isfinite(readout.mu0) and 0 < readout.mu0 < 1 and np.isfinite(readout.trim_reading_c)):
        raise ValueError(f"read-out {readout} needs mu0 between 0 and 1 and a finite trim reading")
    return coefficients


def temperature_grid(step_c=GRID_STEP_C):
    """-40 to 100 C in steps of step_c, both ends included."""
    if not (np.isfinite(step_c) and step_c > 0):
        raise ValueError(f"step {step_c} C must be positive")
    points = (RANGE_C[1] - RANGE_C[0]) / step_c
    if abs(points - round(points)) > 1e-9:
        raise ValueError(f"step {step_c} C does not divide -40 to 100 C")
    return np.linspace(RANGE_C[0], RANGE_C[1], int(round(points)) + 1)


def reading(mu, readout=FIXED_READOUT, offset_c=0.0):
    """P(mu) + d, in C."""
    mu = np.asarray(mu, dtype=float)
    if not np.all(np.isfinite(mu)) or np.any(mu <= 0) or np.any(mu >= 1):
        raise ValueError("mu must lie between 0 and 1")
    coefficients = check_readout(readout)
    if not np.isfinite(offset_c):
        raise ValueError(f"digital offset {offset_c} C must be finite")
    rise = mu - readout.mu0
    return TRIM_TEMPERATURE_C + np.polyval(np.r_[coefficients[::-1], 0.0], rise) + offset_c


def reading_slope(mu, readout=FIXED_READOUT):
    """dP/dmu at mu, in C."""
    coefficients = check_readout(readout)
    rise = np.asarray(mu, dtype=float) - readout.mu0
    powers = np.arange(1, coefficients.size + 1)
    return np.polyval((powers * coefficients)[::-1], rise)


def digital_offset(mu, readout=FIXED_READOUT):
    """d that brings the reading of mu at the trim to the trim reading, in steps of 0.01 C."""
    if np.ndim(mu) != 0:
        raise ValueError("the digital offset takes one mu")
    offset = readout.trim_reading_c - float(reading(mu, readout))
    return round(round(offset / OFFSET_STEP_C) * OFFSET_STEP_C, 2)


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


def trim_search(front_end, integrator=None, readout=FIXED_READOUT, weights=None,
                temperature_c=TRIM_TEMPERATURE_C, residue=False):
    """Trim code of a part held at temperature_c, and the readings of all sixteen codes.

    The code kept is the one whose reading, before any digital offset, is nearest the read-out's
    trim reading.
    """
    codes = np.arange(TRIM_CODES)
    temperatures = np.full(TRIM_CODES, float(temperature_c))
    readings = reading(conversion_mu(front_end, temperatures, codes, integrator, weights, residue),
                       readout)
    return nearest_code(readings, readout.trim_reading_c), readings


def error_curve(front_end, code, integrator=None, readout=FIXED_READOUT, weights=None,
                temperatures_c=None, residue=False, offset_c=0.0):
    """Reading minus true temperature at one trim code and digital offset, over the 0.05 C grid
    unless given."""
    temperatures = temperature_grid() if temperatures_c is None else np.asarray(temperatures_c,
                                                                                dtype=float)
    mu = conversion_mu(front_end, temperatures, code, integrator, weights, residue)
    return temperatures, reading(mu, readout, offset_c) - temperatures


def peak_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty row of finite values")
    return float(errors[np.argmax(np.abs(errors))])


def accuracy(front_end, integrator=None, readout=FIXED_READOUT, weights=None, temperatures_c=None,
             residue=False):
    """One part trimmed at 30 C in two parts and read from -40 to 100 C.

    The trim keeps the code whose single reading is nearest the trim reading, then sets the
    digital offset from the residue-corrected mu at that code, which stands for the mean of the
    tester's conversions. Returns the code, the offset, the temperatures, the errors after trim
    and the peak error (C). With residue, the trim search and the readings take the
    residue-corrected mu too, which leaves out the quantization.
    """
    code, _ = trim_search(front_end, integrator, readout, weights, residue=residue)
    mu_trim = conversion_mu(front_end, TRIM_TEMPERATURE_C, code, integrator, weights, residue=True)
    offset = digital_offset(mu_trim[0], readout)
    temperatures, errors = error_curve(front_end, code, integrator, readout, weights,
                                       temperatures_c, residue, offset)
    return dict(code=code, offset_c=offset, temperatures_c=temperatures, errors_c=errors,
                peak_c=peak_error(errors))


def fit_readout(mu, temperatures_c, mu0, order=3):
    """Coefficients a1 to a_order of the least peak |P(mu) - T| over the points, with P(mu0) = 30 C.

    The minimax fit is a linear programme in the coefficients and the peak. x is scaled to at
    most 1 inside it, because the higher powers of mu - mu0 are otherwise too small for the solver.
    """
    if int(order) != order or order not in ORDERS:
        raise ValueError(f"order {order} must be a whole number from 1 to 5")
    order = int(order)
    mu = np.asarray(mu, dtype=float)
    temperatures = np.asarray(temperatures_c, dtype=float)
    if mu.ndim != 1 or mu.shape != temperatures.shape or mu.size <= order + 1:
        raise ValueError("mu and temperatures need one value each, more than order + 1 of them")
    if not (np.all(np.isfinite(mu)) and np.all(np.isfinite(temperatures)) and np.isfinite(mu0)):
        raise ValueError("mu, temperatures and mu0 must be finite")
    ends = np.argmin(temperatures), np.argmax(temperatures)
    if not mu[ends[1]] > mu[ends[0]]:
        raise ValueError("mu must rise with temperature")

    rise = mu - mu0
    scale = np.max(np.abs(rise))
    powers = (rise / scale)[:, None] ** np.arange(1, order + 1)[None, :]
    span = temperatures - TRIM_TEMPERATURE_C
    peak = np.ones((mu.size, 1))
    bounds = [(None, None)] * order + [(0, None)]
    result = linprog(np.r_[np.zeros(order), 1.0],
                     A_ub=np.vstack([np.hstack([powers, -peak]), np.hstack([-powers, -peak])]),
                     b_ub=np.r_[span, -span], bounds=bounds, method="highs")
    if result.status != 0:
        raise RuntimeError(f"the minimax fit failed: {result.message}")
    coefficients = result.x[:order] / scale ** np.arange(1, order + 1)
    if not coefficients[0] > 0:
        raise ValueError("the fit gives a reading that falls with mu")
    return tuple(float(value) for value in coefficients)


def choose_readout(front_end, integrator=None, code=NOMINAL_CODE, temperatures_c=None, order=3):
    """The fixed read-out, from a nominal part at its nominal code.

    mu0 is that part's mu at 30 C, so it reads exactly 30 C there, and the coefficients give the
    least peak error over the grid. The residue-corrected mu is used, so quantization does not
    move the read-out.
    """
    if int(order) != order or order not in ORDERS:
        raise ValueError(f"order {order} must be a whole number from 1 to 5")
    temperatures = temperature_grid() if temperatures_c is None else np.asarray(temperatures_c,
                                                                                dtype=float)
    mu = conversion_mu(front_end, np.append(temperatures, TRIM_TEMPERATURE_C), code, integrator,
                       residue=True)
    mu, mu0 = mu[:-1], float(mu[-1])
    return Readout(mu0, fit_readout(mu, temperatures, mu0, order))

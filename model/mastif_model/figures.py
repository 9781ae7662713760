"""Front-end and integrator figures over temperature."""

import numpy as np
from scipy.interpolate import CubicSpline

from .batch import IDEAL_INTEGRATOR, INTEGRATOR_NAMES, check_integrator
from .loop import DEM_STATES

TRIM_CODES = 16
NOMINAL_CODE = 8
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5
RANGE_C = (-40.0, 100.0)

# pnp_05v5_W3p40L3p40 of the kit
KIT_TNOM_C = 30.0
KIT_XTI = 5.0
KIT_EG = 1.125


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temperature_c, dtype=float) + KELVIN)


def check_temperatures(temperatures_c, least):
    """Ascending, finite temperatures that span -40 to 100 C."""
    temperatures = np.asarray(temperatures_c, dtype=float)
    if temperatures.ndim != 1 or temperatures.size < least:
        raise ValueError(f"at least {least} temperatures are needed")
    if not np.all(np.isfinite(temperatures)) or np.any(np.diff(temperatures) <= 0):
        raise ValueError("temperatures must be finite and ascending")
    if temperatures[0] > RANGE_C[0] or temperatures[-1] < RANGE_C[1]:
        raise ValueError("temperatures must span -40 to 100 C")
    return temperatures


def query_temperatures(temperature_c, temperatures):
    query = np.atleast_1d(np.asarray(temperature_c, dtype=float))
    if query.ndim != 1 or not np.all(np.isfinite(query)):
        raise ValueError("temperatures asked for must be finite")
    if np.any(query < temperatures[0]) or np.any(query > temperatures[-1]):
        raise ValueError(f"temperatures asked for must lie within {temperatures[0]} to "
                         f"{temperatures[-1]} C")
    return query


class FrontEndFigures:
    """VBE of the small emitter and dVBE of the pair, by trim code, temperature and DEM state.

    vbe and dvbe have the shape (16 codes, temperatures, 12 states), in volts, as the front end's
    operating point gives them. Between the given temperatures both are taken from a cubic spline
    in temperature, so the curvature of VBE comes through smoothly.
    """

    def __init__(self, temperatures_c, vbe, dvbe):
        temperatures = check_temperatures(temperatures_c, 5)
        vbe = np.asarray(vbe, dtype=float)
        dvbe = np.asarray(dvbe, dtype=float)
        shape = (TRIM_CODES, temperatures.size, DEM_STATES)
        if vbe.shape != shape or dvbe.shape != shape:
            raise ValueError(f"vbe and dvbe must have the shape {shape} "
                             "(codes, temperatures, states)")
        if not (np.all(np.isfinite(vbe)) and np.all(np.isfinite(dvbe))):
            raise ValueError("vbe and dvbe must be finite")
        if np.any(vbe <= 0) or np.any(dvbe <= 0):
            raise ValueError("vbe and dvbe must be positive")
        self.temperatures_c = temperatures
        self.vbe = vbe
        self.dvbe = dvbe
        self.vbe_spline = CubicSpline(temperatures, vbe, axis=1)
        self.dvbe_spline = CubicSpline(temperatures, dvbe, axis=1)

    def at(self, temperature_c, trim=NOMINAL_CODE):
        """vbe and dvbe as (temperatures, 12) arrays, with one trim code or one per temperature."""
        query = query_temperatures(temperature_c, self.temperatures_c)
        codes = np.broadcast_to(np.asarray(trim), query.shape)
        whole = np.issubdtype(codes.dtype, np.integer)
        if not whole or np.any((codes < 0) | (codes >= TRIM_CODES)):
            raise ValueError("trim codes must be whole numbers from 0 to 15")
        picks = np.arange(query.size)
        return self.vbe_spline(query)[codes, picks], self.dvbe_spline(query)[codes, picks]

    def save(self, path):
        np.savez(path, temperatures_c=self.temperatures_c, vbe=self.vbe, dvbe=self.dvbe)

    @classmethod
    def load(cls, path):
        with np.load(path) as data:
            return cls(data["temperatures_c"], data["vbe"], data["dvbe"])


class IntegratorFigures:
    """The integrator's four after-kind gains, eps and offset, measured at a few temperatures.

    Each figure has one value a temperature (usually -40, 30 and 100 C), and a figure that is not
    given is ideal. In between they are interpolated linearly, so an error that appears only
    when hot stays out of the trim at 30 C.
    """

    def __init__(self, temperatures_c=(-40.0, 30.0, 100.0), **figures):
        temperatures = check_temperatures(temperatures_c, 2)
        unknown = set(figures) - set(INTEGRATOR_NAMES)
        if unknown:
            raise ValueError(f"unknown integrator figures: {', '.join(sorted(unknown))}")
        table = {}
        for name in INTEGRATOR_NAMES:
            values = np.asarray(figures.get(name, IDEAL_INTEGRATOR[name]), dtype=float)
            if values.ndim == 0:
                values = np.full(temperatures.size, float(values))
            if values.shape != temperatures.shape:
                raise ValueError(f"{name} needs one value for each of the {temperatures.size} "
                                 "temperatures")
            table[name] = values
        check_integrator(table, temperatures.size)
        self.temperatures_c = temperatures
        self.table = table

    def at(self, temperature_c):
        """The six figures as arrays of one value for each temperature asked for."""
        query = query_temperatures(temperature_c, self.temperatures_c)
        return {name: np.interp(query, self.temperatures_c, values)
                for name, values in self.table.items()}


def front_end_from_equations(temperatures_c, vbe_30, current_exponent, trim_scales, units=None,
                             saturation_mismatch=0.0, xti=KIT_XTI, eg=KIT_EG, xti_per_is=5.0):
    """Front-end figures from the PNP's saturation current law.

    A PNP biased at I ~ T^m has
    VBE(T) = (T/T0) VBE(T0) + EG (1 - T/T0) - (XTI - m) (kT/q) ln(T/T0) with T0 at 30 C. A
    trim code scales the current, which adds (kT/q) ln(scale). units are the six unit currents
    relative to nominal. In DEM state 6 role + pointer, the unit at pointer feeds the small
    emitter (Qa in role 0, Qb in role 1) and the other five the large one.
    saturation_mismatch is ln(Is_a / Is_b) at 30 C. The kit draws XTI along with Is, so the
    mismatch grows as 1 + xti_per_is ln(T/T0).
    """
    temperatures = check_temperatures(temperatures_c, 5)
    trim_scales = np.asarray(trim_scales, dtype=float)
    units = np.ones(6) if units is None else np.asarray(units, dtype=float)
    if trim_scales.shape != (TRIM_CODES,) or np.any(trim_scales <= 0):
        raise ValueError("trim_scales needs sixteen positive current scales")
    if units.shape != (6,) or np.any(units <= 0) or not np.all(np.isfinite(units)):
        raise ValueError("units needs six positive unit currents")
    if not (0.2 < vbe_30 < 1.0 and np.isfinite(current_exponent)
            and np.isfinite(saturation_mismatch)):
        raise ValueError("vbe_30, current_exponent and saturation_mismatch are out of range")

    kelvin = temperatures + KELVIN
    ratio = kelvin / (KIT_TNOM_C + KELVIN)
    thermal = thermal_voltage(temperatures)
    nominal = (ratio * vbe_30 + eg * (1.0 - ratio)
               - (xti - current_exponent) * thermal * np.log(ratio))
    nominal = nominal[None, :] + thermal[None, :] * np.log(trim_scales)[:, None]
    mismatch = saturation_mismatch * (1.0 + xti_per_is * np.log(ratio))

    vbe = np.empty((TRIM_CODES, temperatures.size, DEM_STATES))
    dvbe = np.empty_like(vbe)
    for state in range(DEM_STATES):
        role, pointer = divmod(state, 6)
        small = units[pointer]
        large = units.sum() - small
        # Qa carries exp(+mismatch/2) of Is and Qb exp(-mismatch/2)
        sign = 1.0 if role == 0 else -1.0
        vbe[:, :, state] = nominal + thermal * (np.log(small) - sign * mismatch / 2)
        dvbe[:, :, state] = thermal * (np.log(large / small) + sign * mismatch)
    return FrontEndFigures(temperatures, vbe, dvbe)

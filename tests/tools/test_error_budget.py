"""Error budget of the stored accuracy parts, on front ends from the kit's PNP law."""
import json

import numpy as np
import pytest

from error_budget import (CURVATURE, INTEGRATOR, MISMATCH, NOMINAL, QUANTIZATION, SPREAD, TERMS,
                          TRIM_RESIDUE, budget, configuration_errors, corner_jobs, exact_trim,
                          mean_front_end, mean_integrator, peak_magnitude, read_corner,
                          removed_sets, run_job, scaled_integrator, table_rows, trimmed_errors)
from mastif_model.accuracy import choose_readout, digital_offset, reading
from mastif_model.figures import FrontEndFigures, front_end_from_equations, thermal_voltage
from readout_line import TEMPERATURES_C, TRIM_SCALES, equations_front_end

NOMINAL_PART, VBE_30, EXPONENT = equations_front_end()
GRID = np.linspace(-40.0, 100.0, 15)
CUBIC = choose_readout(NOMINAL_PART, temperatures_c=GRID)
STEP_V = thermal_voltage(30.0) * np.log(1.035)
IDEAL_TABLE = dict(temperatures_c=[-40, 30, 100], gain_dvbe_after_dvbe=[1.0] * 3,
                   gain_dvbe_after_vbe=[1.0] * 3, gain_vbe_after_dvbe=[1.0] * 3,
                   gain_vbe_after_vbe=[1.0] * 3, eps=[0.0] * 3)


def part(vbe_30=VBE_30, exponent=EXPONENT):
    return front_end_from_equations(TEMPERATURES_C, vbe_30, exponent, TRIM_SCALES)


def formula_reading(front_end, code, temperatures, offset=0.0, vbe_shift=0.0):
    """Reading from mu = 16 dVBE / (VBE + 16 dVBE), which the residue-corrected mu of an ideal
    loop with equal DEM states gives exactly."""
    vbe, dvbe = front_end.at(temperatures, code)
    vbe, dvbe = vbe.mean(axis=1) + vbe_shift, dvbe.mean(axis=1)
    return reading(16 * dvbe / (vbe + 16 * dvbe), CUBIC, offset)


@pytest.mark.parametrize("codes", [0.3, -0.3])
def test_exact_trim_takes_a_ptat_shift_with_a_continuous_code(codes):
    # more VBE asks for less current, so a lower code
    shifted = part(VBE_30 + codes * STEP_V)
    _, offset, position = exact_trim(shifted, readout=CUBIC)
    assert position == pytest.approx(8.0 - codes, abs=0.01)
    assert abs(offset) < 0.002
    plain = trimmed_errors(NOMINAL_PART, exact=True, residue=True, readout=CUBIC,
                           temperatures_c=GRID)
    errors = trimmed_errors(shifted, exact=True, residue=True, readout=CUBIC, temperatures_c=GRID)
    assert np.max(np.abs(errors - plain)) < 1e-3


@pytest.mark.parametrize("code, remainder_mv", [(5, 0.3), (11, -0.3)])
def test_trim_residue_is_the_ptat_remainder_that_the_offset_leaves(code, remainder_mv):
    remainder = remainder_mv * 1e-3
    shifted = part(VBE_30 + (8 - code) * STEP_V + remainder)
    kept = trimmed_errors(shifted, residue=True, readout=CUBIC, temperatures_c=GRID)
    exact = trimmed_errors(shifted, exact=True, residue=True, readout=CUBIC, temperatures_c=GRID)

    # the offset takes the remainder out at 30 C only, while a code would take it out as PTAT
    vbe, dvbe = (values.mean() for values in shifted.at(30.0, code))
    offset = digital_offset(16 * dvbe / (vbe + 16 * dvbe), CUBIC)
    ptat = remainder * (GRID + 273.15) / 303.15
    expected = (formula_reading(shifted, code, GRID, offset)
                - formula_reading(shifted, code, GRID, vbe_shift=-ptat))
    assert kept - exact == pytest.approx(expected, abs=1e-3)
    # 0.3 mV of VBE is about 0.07 C at 30 C and leaves 0.025 C at -40 C and 0.040 C at 100 C
    assert 0.02 < abs(expected[0]) < 0.05 and 0.02 < abs(expected[-1]) < 0.05
    assert np.sign(expected[0]) == -np.sign(expected[-1]) == np.sign(remainder_mv)


@pytest.mark.parametrize("exponents", [(EXPONENT + 0.05, EXPONENT - 0.05),
                                       (EXPONENT - 0.05, EXPONENT + 0.05)])
def test_mismatch_tilt_is_what_the_mean_front_end_takes_out(exponents):
    parts = [part(exponent=exponent) for exponent in exponents]
    mean = mean_front_end(parts)
    assert mean.vbe == pytest.approx(NOMINAL_PART.vbe, abs=1e-9)
    corner = (mean, IDEAL_TABLE, np.ones(16))
    everything_else = frozenset((QUANTIZATION, INTEGRATOR, TRIM_RESIDUE))
    plain = trimmed_errors(NOMINAL_PART, exact=True, residue=True, readout=CUBIC,
                           temperatures_c=GRID)
    for front_end, exponent in zip(parts, exponents):
        job = (front_end, IDEAL_TABLE, np.ones(16), corner, everything_else, CUBIC, GRID)
        own = configuration_errors(job)
        removed = configuration_errors(job[:4] + (everything_else | {MISMATCH},) + job[5:])
        assert removed == pytest.approx(plain, abs=1e-9)

        # VBE moves by (m - m0) (kT/q) ln(T/T0), which is zero at 30 C, so the trim keeps it
        tilt = (exponent - EXPONENT) * thermal_voltage(GRID) * np.log((GRID + 273.15) / 303.15)
        expected = (formula_reading(NOMINAL_PART, 8, GRID, vbe_shift=tilt)
                    - formula_reading(NOMINAL_PART, 8, GRID))
        assert own - plain == pytest.approx(expected, abs=1e-3)
        # 0.33 mV at 100 C is about 0.08 C, and a higher exponent reads cold there
        assert 0.06 < abs(expected[-1]) < 0.1
        assert np.sign(expected[-1]) == -np.sign(exponent - EXPONENT)


def synthetic_curves(offsets, nominal):
    """Parts whose every curve is the nominal one plus offset at the first point."""
    curves = []
    for offset in offsets:
        shape = np.array([offset, 0.0, 0.0]) + nominal
        curves.append({removed: shape for removed in removed_sets() if CURVATURE not in removed})
    return curves


@pytest.mark.parametrize("offsets", [(0.1, 0.3), (0.3, 0.1)])
def test_curvature_is_subtracted_and_figures_take_the_sample_deviation(offsets):
    nominal = np.array([0.0, -0.5, 0.0])
    figures = budget(synthetic_curves(offsets, nominal), nominal)
    assert figures[frozenset()] == pytest.approx(0.5)
    # peaks 0.1 and 0.3 once the nominal curve is taken off, not 1.0 as adding it would give
    assert figures[frozenset((CURVATURE,))] == pytest.approx(0.2 + 3 * 0.2 / np.sqrt(2))


def test_table_rows_take_falls_alone_and_in_order():
    figures = {frozenset(): 1.0}
    figures.update({frozenset((term,)): 1.0 - 0.1 * (index + 1) for index, term in enumerate(TERMS)})
    figures.update({frozenset(TERMS[:count]): 1.0 - 0.15 * count for count in range(2, 6)})
    rows = table_rows(figures)
    assert [row[0] for row in rows] == ["none"] + list(TERMS)
    assert rows[1][1:] == pytest.approx((0.9, 0.1, 0.9, 0.1))
    assert rows[2][1:] == pytest.approx((0.8, 0.2, 0.7, 0.2))
    assert rows[3][1:] == pytest.approx((0.7, 0.3, 0.55, 0.15))


@pytest.mark.parametrize("errors", [[0.3, -0.5], [-0.5, 0.3]])
def test_peak_magnitude_in_both_orders(errors):
    assert peak_magnitude(errors) == 0.5


@pytest.mark.parametrize("errors", [[], [0.1, np.nan], [[0.1], [0.2]]])
def test_peak_magnitude_of_garbage_fails(errors):
    with pytest.raises(ValueError):
        peak_magnitude(errors)


def table_of(gain):
    table = json.loads(json.dumps(IDEAL_TABLE))
    table["gain_vbe_after_vbe"] = [gain, gain, gain + 0.001]
    return table


def test_mean_and_scaled_integrator_known_answers():
    tables = [table_of(1.002), table_of(0.998)]
    weights = [np.r_[1.01, 0.99, np.ones(14)], np.r_[0.99, 1.01, np.ones(14)]]
    for order in (slice(None), slice(None, None, -1)):
        mean, mean_weights = mean_integrator(tables[order], weights[order])
        assert mean["gain_vbe_after_vbe"] == pytest.approx([1.0, 1.0, 1.001])
        assert mean_weights == pytest.approx(np.ones(16))
    for scale, gain, first_weight in ((0.0, 1.0, 1.0), (0.5, 1.001, 1.005), (1.0, 1.002, 1.01)):
        table, scaled_weights = scaled_integrator(tables[0], weights[0], mean, mean_weights, scale)
        assert table["gain_vbe_after_vbe"] == pytest.approx([gain, gain, gain + 0.001])
        assert scaled_weights[0] == pytest.approx(first_weight)


def test_mean_and_scaled_integrator_refuse_unequal_tables():
    other = table_of(1.0)
    del other["eps"]
    with pytest.raises(ValueError):
        mean_integrator([table_of(1.0), other], [np.ones(16)] * 2)
    with pytest.raises(ValueError):
        mean_integrator([], [])
    with pytest.raises(ValueError):
        scaled_integrator(other, np.ones(16), table_of(1.0), np.ones(16), 0.5)
    with pytest.raises(ValueError):
        scaled_integrator(table_of(1.0), np.ones(16), table_of(1.0), np.ones(16), -1.0)


def test_mean_front_end_refuses_unequal_temperatures():
    with pytest.raises(ValueError):
        mean_front_end([])
    other = front_end_from_equations(np.linspace(-40.0, 100.0, 8), VBE_30, EXPONENT, TRIM_SCALES)
    with pytest.raises(ValueError):
        mean_front_end([NOMINAL_PART, other])


def test_exact_trim_refuses_readings_that_turn_back():
    order = np.r_[np.arange(8), np.arange(8)[::-1] + 8]
    shuffled = FrontEndFigures(NOMINAL_PART.temperatures_c, NOMINAL_PART.vbe[order],
                               NOMINAL_PART.dvbe[order])
    with pytest.raises(ValueError):
        exact_trim(shuffled, readout=CUBIC)


def test_read_corner_refuses_empty_and_garbled_runs(tmp_path):
    with pytest.raises(ValueError):
        read_corner(tmp_path)
    folder = tmp_path / "spec" / "accuracy" / "typical_sample_1"
    folder.mkdir(parents=True)
    (folder / "part.json").write_text('{"temperatures_c": [-40, -5, 30,')
    with pytest.raises(ValueError):
        read_corner(tmp_path)


def test_whole_corner_of_ideal_integrators_ends_at_zero():
    parts = [(part(VBE_30 + shift), IDEAL_TABLE, np.ones(16)) for shift in (0.4e-3, -0.7e-3)]
    needed, jobs = corner_jobs(parts, CUBIC, GRID, scales=(0.5,))
    results = {key: run_job(job) for key, job in jobs.items()}
    nominal = results["nominal"]
    curves = []
    for index in range(len(parts)):
        curves.append({removed: results[index, removed] for removed in needed})
        curves[-1][NOMINAL] = nominal
    figures = budget(curves, nominal)
    assert figures[frozenset(TERMS)] == 0.0
    full = figures[frozenset()]
    assert figures[frozenset((INTEGRATOR,))] == pytest.approx(full, abs=1e-12)
    assert figures[frozenset((SPREAD,))] == pytest.approx(full, abs=1e-12)
    assert peak_magnitude(results[0, ("spread", 0.5)]) == pytest.approx(
        peak_magnitude(curves[0][frozenset()]), abs=1e-12)
    assert results["nominal with integrator"] == pytest.approx(nominal, abs=1e-12)
    # parts that differ only by a VBE offset are the same part after an exact trim
    assert figures[frozenset((QUANTIZATION, INTEGRATOR, TRIM_RESIDUE))] == pytest.approx(
        peak_magnitude(nominal), abs=1e-3)

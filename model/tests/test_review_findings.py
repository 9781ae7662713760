import numpy as np
import pytest

from mastif_model.accuracy import (FIXED_READOUT, accuracy, choose_readout, digital_offset, nearest_code,
                                   reading)
from mastif_model.batch import corrected_mu, run_conversions
from mastif_model.figures import FrontEndFigures, front_end_from_equations, thermal_voltage
from readout_line import TEMPERATURES_C, TRIM_SCALES, equations_front_end

NOMINAL, VBE_30, EXPONENT = equations_front_end()
# the equations' nominal part's own cubic
READOUT = choose_readout(NOMINAL)
THERMAL = thermal_voltage(30.0)
SAMPLES = 30
# around each fraction, wider than the band in which a locked pointer holds the bitstream
SWEEP = np.linspace(-3e-3, 3e-3, 61)


def unit_states(units, mu):
    """Twelve states with the unit at pointer on the small emitter, VBE set for an ideal mu."""
    dvbe = THERMAL * np.log((units.sum() - units) / units)
    vbe = 16 * THERMAL * np.log(5) * (1 - mu) / mu + THERMAL * np.log(units)
    return np.tile(vbe, 2), np.tile(dvbe, 2)


def mismatch_runs(fraction):
    """Six unit currents with sigma 1 %, scaled to a mean of 1, since the trim sets the mean."""
    generator = np.random.default_rng(11)
    vbe, dvbe, ideal = [], [], []
    for _ in range(SAMPLES):
        units = 1 + 0.01 * generator.standard_normal(6)
        units /= units.mean()
        for mu in fraction + SWEEP:
            rows = unit_states(units, mu)
            vbe.append(rows[0])
            dvbe.append(rows[1])
            ideal.append(mu)
    return np.array(vbe), np.array(dvbe), np.array(ideal)


def peaks_of_samples(counts, outputs, vbe, dvbe, ideal):
    """Peak |reading error| of each sample over the sweep (C), quantization left out."""
    errors = FIXED_READOUT.slope_c * (corrected_mu(counts, outputs, vbe, dvbe) - ideal)
    return np.max(np.abs(errors.reshape(SAMPLES, SWEEP.size)), axis=1)


def pointer_every_cycle(vbe, dvbe, cycles=4096):
    """The planted design error: the DEM pointer steps after every cycle, not only after dVBE."""
    rows = np.arange(vbe.shape[0])
    output = np.zeros(rows.size)
    ones = np.zeros(rows.size, dtype=int)
    for cycle in range(cycles):
        bit = output > 0 if cycle else np.zeros(rows.size, dtype=bool)
        state = cycle % 12
        output = output + np.where(bit, -0.25 * vbe[rows, state], 4 * dvbe[rows, state])
        ones += bit
    return ones, output


@pytest.mark.parametrize("fraction", [1 / 2, 1 / 3, 2 / 3])
def test_finding_1_dem_rule_keeps_unit_mismatch_within_budget(fraction):
    vbe, dvbe, ideal = mismatch_runs(fraction)
    peaks = peaks_of_samples(*run_conversions(vbe, dvbe), vbe, dvbe, ideal)
    assert peaks.max() < 0.05


def test_finding_1_pointer_locked_to_the_bitstream_breaks_it_at_one_half():
    # 0101 puts units 0, 2, 4 or 1, 3, 5 in every dVBE cycle, and the loop holds mu at 1/2
    vbe, dvbe, ideal = mismatch_runs(1 / 2)
    rule = peaks_of_samples(*run_conversions(vbe, dvbe), vbe, dvbe, ideal)
    planted = peaks_of_samples(*pointer_every_cycle(vbe, dvbe), vbe, dvbe, ideal)
    assert planted.mean() + 3 * planted.std() > 0.5
    assert planted.max() > 10 * rule.max()


def without_swap(front_end):
    """Six states of one role: Qa always takes the single unit."""
    vbe = np.concatenate([front_end.vbe[:, :, :6]] * 2, axis=2)
    dvbe = np.concatenate([front_end.dvbe[:, :, :6]] * 2, axis=2)
    return FrontEndFigures(front_end.temperatures_c, vbe, dvbe)


def charge_balance_errors(front_end, temperatures):
    """The same part from the equations alone: mu of the DEM-averaged states, trim, read-out."""
    def mu(temperature, code):
        vbe, dvbe = front_end.at(temperature, code)
        vbe, dvbe = vbe.mean(axis=1), dvbe.mean(axis=1)
        return 16 * dvbe / (vbe + 16 * dvbe)

    code = nearest_code(reading(mu(np.full(16, 30.0), np.arange(16)), READOUT))
    offset = digital_offset(mu(30.0, code)[0], READOUT)
    return reading(mu(temperatures, code), READOUT, offset) - temperatures


def test_finding_2_role_swap_cancels_pnp_mismatch_that_is_not_ptat():
    # Is of Qa 0.5 % above Qb at 30 C, growing as 1 + 5 ln(T / 303 K)
    temperatures = np.linspace(-40.0, 100.0, 29)
    mismatched = front_end_from_equations(TEMPERATURES_C, VBE_30, EXPONENT, TRIM_SCALES,
                                          saturation_mismatch=0.005)
    single_role = without_swap(mismatched)
    nominal = accuracy(NOMINAL, readout=READOUT, temperatures_c=temperatures, residue=True)
    swapped = accuracy(mismatched, readout=READOUT, temperatures_c=temperatures, residue=True)
    single = accuracy(single_role, readout=READOUT, temperatures_c=temperatures, residue=True)
    assert swapped["code"] == nominal["code"] == 8
    assert single["code"] == 10

    # the equations alone give the same curves
    assert single["errors_c"] == pytest.approx(charge_balance_errors(single_role, temperatures),
                                               abs=0.01)
    assert swapped["errors_c"] == pytest.approx(charge_balance_errors(mismatched, temperatures),
                                                abs=0.01)

    moved = swapped["errors_c"] - nominal["errors_c"]
    assert np.max(np.abs(moved)) < 0.01
    moved = single["errors_c"] - nominal["errors_c"]
    # the digital offset holds 30 C, so the mismatch shows as a slope
    assert single["offset_c"] == -0.07
    assert moved[14] == pytest.approx(0.0, abs=0.005)
    assert moved[0] == pytest.approx(-0.49, abs=0.03)
    assert moved[-1] == pytest.approx(0.28, abs=0.03)


def test_finding_7_one_conversion_carries_half_an_lsb():
    temperatures = np.arange(20.0, 40.0, 0.002)
    vbe, dvbe = NOMINAL.at(temperatures)
    counts, outputs = run_conversions(vbe, dvbe)
    quantization = FIXED_READOUT.slope_c * (counts / 4096 - corrected_mu(counts, outputs, vbe, dvbe))
    lsb = FIXED_READOUT.slope_c / 4096
    assert lsb == pytest.approx(0.157, abs=1e-3)
    assert 0.45 * lsb < np.max(np.abs(quantization)) < 0.6 * lsb

import numpy as np
import pytest

from mastif_model.accuracy import (Readout, accuracy, choose_readout, digital_offset, error_curve,
                                   fit_readout, nearest_code, peak_error, reading, temperature_grid,
                                   trim_search)
from mastif_model.figures import (FrontEndFigures, IntegratorFigures, front_end_from_equations,
                                  thermal_voltage)
from readout_line import TEMPERATURES_C as TEMPERATURES
from readout_line import TRIM_SCALES as SCALES
from readout_line import equations_front_end

NOMINAL, VBE_30, EXPONENT = equations_front_end()
# the equations' nominal part's own straight line and cubic
LINE = choose_readout(NOMINAL, order=1)
CUBIC = choose_readout(NOMINAL)


def nominal(vbe_30=VBE_30):
    return front_end_from_equations(TEMPERATURES, vbe_30, EXPONENT, SCALES)


def front_end_for_mu(mu_of, temperatures=TEMPERATURES):
    """Equal DEM states and dVBE = (kT/q) ln 5, with VBE set to give mu_of(T) at code 8."""
    dvbe = thermal_voltage(temperatures) * np.log(5)
    vbe = 16 * dvbe * (1 - mu_of(temperatures)) / mu_of(temperatures)
    codes = thermal_voltage(temperatures)[None, :] * np.log(SCALES)[:, None]
    vbe = np.repeat((vbe[None, :] + codes)[:, :, None], 12, axis=2)
    dvbe = np.broadcast_to(dvbe[None, :, None], vbe.shape)
    return FrontEndFigures(temperatures, vbe, dvbe)


def test_grid_lands_on_every_twentieth_of_a_degree():
    grid = temperature_grid()
    assert grid.size == 2801
    assert grid[0] == -40.0 and grid[-1] == 100.0
    assert grid[1200] == pytest.approx(20.0, abs=1e-12)
    for step in (0.3, 0.0, -0.05):
        with pytest.raises(ValueError):
            temperature_grid(step)


def test_reading_known_answer_and_garbled_mu():
    assert reading(0.5, Readout(0.5, (640.0,))) == pytest.approx(30.0)
    assert reading([0.25, 0.75], Readout(0.5, (640.0,))) == pytest.approx([-130.0, 190.0])
    # x = 0.1: 30 + 60 + 1 - 1
    assert reading(0.6, Readout(0.5, (600.0, 100.0, -1000.0))) == pytest.approx(90.0)
    assert reading(0.4, Readout(0.5, (600.0, 100.0, -1000.0)), 0.25) == pytest.approx(-27.75)
    for mu in (0.0, 1.2, np.nan):
        with pytest.raises(ValueError):
            reading(mu)
    for readout in (Readout(0.5, (-640.0,)), Readout(0.5, (640.0, np.nan)), Readout(1.5, (640.0,)),
                    Readout(0.5, (640.0,), np.nan)):
        with pytest.raises(ValueError):
            reading(0.5, readout)
    with pytest.raises(ValueError):
        reading(0.5, Readout(0.5, (640.0,)), np.inf)


def test_readout_order_is_one_to_five():
    assert Readout(0.5, (640.0, 1.0, 2.0)).slope_c == 640.0
    assert reading(0.6, Readout(0.5, (600.0, 0.0, 0.0, 0.0, 1e5))) == pytest.approx(91.0)
    for coefficients in ((), (600.0, 0.0, 0.0, 0.0, 0.0, 1.0)):
        with pytest.raises(ValueError):
            reading(0.5, Readout(0.5, coefficients))
    for order in (0, 6, 2.5):
        with pytest.raises(ValueError):
            choose_readout(NOMINAL, order=order)
        with pytest.raises(ValueError):
            fit_readout(np.linspace(0.4, 0.6, 20), np.linspace(-40.0, 100.0, 20), 0.5, order)


def test_swapped_coefficients_read_differently():
    readout = Readout(0.5, (600.0, 100.0, -1000.0))
    swapped = Readout(0.5, (600.0, -1000.0, 100.0))
    assert reading(0.6, swapped) == pytest.approx(80.1)
    assert reading(0.6, readout) - reading(0.6, swapped) == pytest.approx(9.9)
    # the sign of a2 shows on both sides of mu0
    flipped = Readout(0.5, (600.0, -100.0, -1000.0))
    assert reading([0.4, 0.6], readout) - reading([0.4, 0.6], flipped) == pytest.approx([2.0, 2.0])


def test_own_line_reads_the_ratio_bench_points():
    assert reading(0.39962, LINE) == pytest.approx(-40.5, abs=0.1)
    assert reading(0.61855, LINE) == pytest.approx(99.5, abs=0.1)


@pytest.mark.parametrize("nearest", [3, 12])
def test_nearest_code_either_side(nearest):
    readings = np.linspace(20.0, 40.0, 16)
    readings[nearest] = 30.04 if nearest < 8 else 29.97
    readings[15 - nearest] = 29.95 if nearest < 8 else 30.05
    assert nearest_code(readings) == nearest


def test_nearest_code_takes_the_lower_of_a_tie_and_rejects_garbage():
    readings = np.full(16, 50.0)
    readings[[4, 9]] = 29.9, 30.1
    assert nearest_code(readings, 30.0) == 4
    with pytest.raises(ValueError):
        nearest_code(np.full(15, 30.0))
    with pytest.raises(ValueError):
        nearest_code(np.r_[np.nan, np.full(15, 30.0)])


@pytest.mark.parametrize("errors, peak", [([0.3, -0.5, 0.1], -0.5), ([-0.3, 0.5, 0.1], 0.5)])
def test_peak_error_keeps_the_sign_of_the_larger(errors, peak):
    assert peak_error(errors) == peak


@pytest.mark.parametrize("errors", [[], [[0.1, 0.2]], [0.1, np.nan]])
def test_peak_error_of_garbage_fails(errors):
    with pytest.raises(ValueError):
        peak_error(errors)


def test_cubic_of_the_nominal_part_takes_out_its_bow():
    # the straight line leaves -0.50 C at both ends, the cubic less than a thousandth of that
    assert CUBIC.mu0 == LINE.mu0
    assert CUBIC.trim_reading_c == 30.0
    result = accuracy(NOMINAL, readout=CUBIC, residue=True)
    assert result["code"] == 8 and result["offset_c"] == 0.0
    assert result["errors_c"][1400] == pytest.approx(0.0, abs=1e-9)
    assert abs(result["peak_c"]) < 2e-3
    # the quadratic leaves about 0.024 C, at both ends with opposite signs
    errors = accuracy(NOMINAL, readout=choose_readout(NOMINAL, order=2), residue=True)["errors_c"]
    assert errors[0] == pytest.approx(-errors[-1], abs=1e-3)
    assert 0.015 < errors.max() < 0.035


def test_nominal_part_bows_one_way_with_equal_ends():
    result = accuracy(NOMINAL, readout=LINE, residue=True)
    errors = result["errors_c"]
    assert result["code"] == 8 and result["offset_c"] == 0.0
    assert errors[1400] == pytest.approx(0.0, abs=1e-9)
    assert errors[0] == pytest.approx(errors[-1], abs=1e-3)
    assert -0.55 < result["peak_c"] < -0.45
    assert errors.max() < 0.01


def test_line_of_a_straight_mu_reads_without_error():
    front_end = front_end_for_mu(lambda t: 0.5 + 1.6e-3 * (t - 30.0))
    line = choose_readout(front_end, order=1)
    assert line.slope_c == pytest.approx(625.0, rel=1e-5)
    assert line.mu0 == pytest.approx(0.5, abs=1e-9)
    # the higher orders find nothing to add
    cubic = choose_readout(front_end)
    assert cubic.coefficients[0] == pytest.approx(625.0, rel=1e-4)
    assert np.abs(cubic.coefficients[1:]) == pytest.approx([0.0, 0.0], abs=2.0)


def mu_of_cubic(temperatures, mu0, coefficients):
    """mu at which T = 30 + a1 x + a2 x^2 + a3 x^3 reads each temperature, on its rising branch."""
    roots = []
    for temperature in np.atleast_1d(temperatures):
        found = np.roots([coefficients[2], coefficients[1], coefficients[0], 30.0 - temperature])
        real = found[np.abs(found.imag) < 1e-9].real
        roots.append(real[np.argmin(np.abs(real))])
    return mu0 + np.array(roots)


KNOWN_CUBIC = (625.0, 400.0, -3000.0)


def test_fit_of_an_exact_cubic_returns_its_coefficients():
    temperatures = temperature_grid()
    mu = mu_of_cubic(temperatures, 0.5, KNOWN_CUBIC)
    coefficients = fit_readout(mu, temperatures, 0.5)
    assert coefficients == pytest.approx(KNOWN_CUBIC, rel=1e-6)
    readout = Readout(0.5, coefficients)
    assert np.max(np.abs(reading(mu, readout) - temperatures)) < 1e-6
    # a straight line through the same points leaves about 5 C of bow
    line = Readout(0.5, fit_readout(mu, temperatures, 0.5, 1))
    assert 3.0 < np.max(np.abs(reading(mu, line) - temperatures)) < 8.0
    with pytest.raises(ValueError):
        fit_readout(mu[::-1], temperatures, 0.5)
    with pytest.raises(ValueError):
        fit_readout(np.r_[mu[:-1], np.nan], temperatures, 0.5)
    with pytest.raises(ValueError):
        fit_readout(mu[:4], temperatures[:4], 0.5)


def test_readout_of_a_cubic_front_end_reads_without_error():
    # points every 1 C, because a spline through 10 C steps is 0.05 C off at the cold end
    front_end = front_end_for_mu(lambda t: mu_of_cubic(t, 0.5, KNOWN_CUBIC), np.arange(-40.0, 101.0))
    cubic = choose_readout(front_end)
    assert cubic.mu0 == pytest.approx(0.5, abs=1e-7)
    assert cubic.coefficients == pytest.approx(KNOWN_CUBIC, rel=0.01)
    result = accuracy(front_end, readout=cubic, residue=True)
    assert result["code"] == 8 and result["offset_c"] == 0.0
    assert abs(result["peak_c"]) < 0.005


def test_line_of_an_odd_cubic_bend_equioscillates():
    # t^3 on |t| <= h is best followed by (3/4) h^2 t, which leaves h^3 / 4 (Chebyshev)
    front_end = front_end_for_mu(lambda t: 0.5 + 1.6e-3 * (t - 30.0) + 1e-8 * (t - 30.0) ** 3)
    line = choose_readout(front_end, order=1)
    slope = 1 / (1.6e-3 + 0.75 * 70.0 ** 2 * 1e-8)
    assert line.slope_c == pytest.approx(slope, rel=1e-4)
    errors = accuracy(front_end, readout=line, residue=True)["errors_c"]
    assert errors.max() == pytest.approx(slope * 1e-8 * 70.0 ** 3 / 4, rel=2e-3)
    assert errors.min() == pytest.approx(-errors.max(), rel=2e-3)


@pytest.mark.parametrize("shift_mv, code", [(1.8, 6), (-1.8, 10)])
def test_trim_moves_the_code_against_a_vbe_shift(shift_mv, code):
    # a code moves VBE by (kT/q) ln 1.035, 0.90 mV at 30 C
    found, readings = trim_search(nominal(VBE_30 + shift_mv * 1e-3), readout=CUBIC, residue=True)
    assert found == code
    assert readings[code] == pytest.approx(30.0, abs=0.05)
    # more current, more VBE, a colder reading
    assert np.all(np.diff(readings) < 0)


def test_trimmed_part_reads_like_the_nominal_one():
    shifted = accuracy(nominal(VBE_30 + 2 * thermal_voltage(30.0) * np.log(1.035)), readout=CUBIC,
                       residue=True)
    plain = accuracy(NOMINAL, readout=CUBIC, residue=True)
    assert shifted["code"] == 6 and shifted["offset_c"] == 0.0
    assert np.max(np.abs(shifted["errors_c"] - plain["errors_c"])) < 1e-3


def test_digital_offset_known_answers():
    readout = Readout(0.5, (625.0,))
    for reads_c, offset_c in ((30.07, -0.07), (29.96, 0.04), (30.0749, -0.07), (30.0751, -0.08),
                              (29.9951, 0.0), (30.0, 0.0)):
        mu = 0.5 + (reads_c - 30.0) / 625.0
        assert digital_offset(mu, readout) == offset_c
    mu = 0.5 + 0.07 / 625.0
    assert reading(mu, readout, digital_offset(mu, readout)) == pytest.approx(30.0, abs=1e-9)
    with pytest.raises(ValueError):
        digital_offset([0.5, 0.6], readout)
    with pytest.raises(ValueError):
        digital_offset(np.nan, readout)


@pytest.mark.parametrize("high_c, offset_c", [(0.07, -0.07), (-0.05, 0.05)])
def test_part_that_reads_off_at_30_c_gets_its_offset(high_c, offset_c):
    # a code is 0.2 C, so code 8 is kept and the rest is left to the digital offset
    front_end = front_end_for_mu(lambda t: 0.5 + 1.6e-3 * (t - 30.0 + high_c))
    readout = Readout(0.5, (625.0,))
    result = accuracy(front_end, readout=readout, residue=True)
    assert result["code"] == 8
    assert result["offset_c"] == offset_c
    assert np.max(np.abs(result["errors_c"])) < 1e-3
    # one conversion each, as a tester reads, finds the same code and offset
    quantized = accuracy(front_end, readout=readout)
    assert quantized["code"] == 8 and quantized["offset_c"] == offset_c
    assert 0.05 < abs(quantized["peak_c"]) <= 0.157


@pytest.mark.parametrize("codes", [(5, 11), (11, 5)])
def test_two_part_trim_of_parts_at_codes_5_and_11(codes):
    # a code moves VBE by 0.90 mV at 30 C, more VBE asking for a lower code
    step_mv = 1e3 * thermal_voltage(30.0) * np.log(1.035)
    remainder_mv = {5: 0.3, 11: -0.3}
    results = []
    for code in codes:
        shift_mv = (8 - code) * step_mv + remainder_mv[code]
        results.append(accuracy(nominal(VBE_30 + shift_mv * 1e-3), readout=CUBIC, residue=True))
    plain = accuracy(NOMINAL, readout=CUBIC, residue=True)
    assert [result["code"] for result in results] == list(codes)
    for result in results:
        # 0.3 mV of VBE is about 0.07 C, left after the code and taken out by the offset
        assert 0.04 <= abs(result["offset_c"]) <= 0.11
        assert result["errors_c"][1400] == pytest.approx(0.0, abs=0.005)
        # a VBE offset moves the reading less at the cold end than at the hot one, which the
        # offset cannot follow
        assert np.max(np.abs(result["errors_c"] - plain["errors_c"])) < 0.06
    # 0.3 mV more VBE reads 0.07 C cold, so the part at code 5 is lifted and the one at 11 lowered
    by_code = {result["code"]: result["offset_c"] for result in results}
    assert by_code == {5: 0.07, 11: -0.07}


def test_count_quantizes_within_one_lsb_set_by_mu():
    # the output stays within (-VBE/4, 4 dVBE], so N1/N - mu lies within [-mu, 1 - mu) LSB
    temperatures, counted = error_curve(NOMINAL, 8, readout=LINE)
    _, corrected = error_curve(NOMINAL, 8, readout=LINE, residue=True)
    assert temperatures.size == 2801
    lsb = LINE.slope_c / 4096
    mu = LINE.mu0 + (corrected + temperatures - 30.0) / LINE.slope_c
    quantization = (counted - corrected) / lsb
    assert np.all(quantization >= -mu - 1e-9) and np.all(quantization < 1 - mu + 1e-9)
    assert quantization[:100].max() > 0.55 and quantization[-100:].min() < -0.55


def test_integrator_error_when_hot_is_not_trimmed_away():
    # 3 mV more on the VBE sample at 100 C than at 30 C, as in review row 9
    vbe_hot = NOMINAL.at(100.0)[0].mean()
    gain = 1 + 3e-3 / vbe_hot
    hot = IntegratorFigures(gain_vbe_after_dvbe=[1.0, 1.0, gain],
                            gain_vbe_after_vbe=[1.0, 1.0, gain])
    everywhere = IntegratorFigures(gain_vbe_after_dvbe=gain, gain_vbe_after_vbe=gain)
    plain = accuracy(NOMINAL, readout=CUBIC, residue=True)["errors_c"]
    hot_errors = accuracy(NOMINAL, hot, readout=CUBIC, residue=True)["errors_c"] - plain
    everywhere_errors = accuracy(NOMINAL, everywhere, readout=CUBIC, residue=True)["errors_c"] - plain
    assert hot_errors[-1] == pytest.approx(-0.9, abs=0.15)
    assert abs(hot_errors[0]) < 0.05
    assert abs(everywhere_errors[-1]) < 0.6 * abs(hot_errors[-1])


def test_generated_module_holds_the_readout():
    from readout_line import module_text
    readout = Readout(0.50825090012, (644.0248571234, 35.30494531234, -67.19870514321))
    text = module_text(readout, ["The nominal part is a test case."], (0.03, -0.03))
    constants = {}
    exec(text, constants)
    assert constants["MU0"] == 0.50825090
    assert constants["COEFFICIENTS_C"] == (644.024857, 35.3049453, -67.1987051)
    assert "Generated by tools/readout_line.py" in text.splitlines()[2]
    constants = {}
    exec(module_text(Readout(0.5, (625.0,)), [], (0.0, 0.0)), constants)
    assert constants["COEFFICIENTS_C"] == (625.0,)


@pytest.mark.parametrize("aim_c", [30.9, 29.1])
def test_trim_aims_at_the_trim_reading(aim_c):
    # one code moves the reading by about 0.2 C, more current reading colder
    found, readings = trim_search(NOMINAL, readout=CUBIC._replace(trim_reading_c=aim_c), residue=True)
    assert readings[8] == pytest.approx(30.0, abs=0.01)
    assert abs(readings[found] - aim_c) <= 0.15
    assert (found < 8) == (aim_c > 30) and found != 8
    with pytest.raises(ValueError):
        trim_search(NOMINAL, readout=CUBIC._replace(trim_reading_c=np.nan), residue=True)

import numpy as np
import pytest

from mastif_model.accuracy import (Line, accuracy, choose_line, error_curve,
                                   nearest_code, peak_error, reading, temperature_grid, trim_search)
from mastif_model.figures import (FrontEndFigures, IntegratorFigures, front_end_from_equations,
                                  thermal_voltage)
from readout_line import TEMPERATURES_C as TEMPERATURES
from readout_line import TRIM_SCALES as SCALES
from readout_line import equations_front_end

NOMINAL, VBE_30, EXPONENT = equations_front_end()
# the equations' nominal part's own line, trimmed to read 30 C at 30 C
LINE = choose_line(NOMINAL)._replace(trim_reading_c=30.0)


def nominal(vbe_30=VBE_30):
    return front_end_from_equations(TEMPERATURES, vbe_30, EXPONENT, SCALES)


def front_end_for_mu(mu_of):
    """Equal DEM states and dVBE = (kT/q) ln 5, with VBE set to give mu_of(T) at code 8."""
    dvbe = thermal_voltage(TEMPERATURES) * np.log(5)
    vbe = 16 * dvbe * (1 - mu_of(TEMPERATURES)) / mu_of(TEMPERATURES)
    codes = thermal_voltage(TEMPERATURES)[None, :] * np.log(SCALES)[:, None]
    vbe = np.repeat((vbe[None, :] + codes)[:, :, None], 12, axis=2)
    dvbe = np.broadcast_to(dvbe[None, :, None], vbe.shape)
    return FrontEndFigures(TEMPERATURES, vbe, dvbe)


def test_grid_lands_on_every_twentieth_of_a_degree():
    grid = temperature_grid()
    assert grid.size == 2801
    assert grid[0] == -40.0 and grid[-1] == 100.0
    assert grid[1200] == pytest.approx(20.0, abs=1e-12)
    for step in (0.3, 0.0, -0.05):
        with pytest.raises(ValueError):
            temperature_grid(step)


def test_reading_known_answer_and_garbled_mu():
    assert reading(0.5, Line(640.0, -290.0)) == pytest.approx(30.0)
    assert reading([0.25, 0.75], Line(640.0, -290.0)) == pytest.approx([-130.0, 190.0])
    for mu in (0.0, 1.2, np.nan):
        with pytest.raises(ValueError):
            reading(mu)
    with pytest.raises(ValueError):
        reading(0.5, Line(-640.0, 30.0))


def test_fixed_line_reads_the_ratio_bench_points():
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


def test_line_of_the_nominal_part_centres_its_bow():
    line = choose_line(NOMINAL)
    # the part bows down to -0.50 C at both ends, so the trim aims 0.25 C high
    assert line.trim_reading_c == pytest.approx(30.25, abs=0.01)
    result = accuracy(NOMINAL, line=line, residue=True)
    errors = result["errors_c"]
    # within a trim step (0.2 C) of centred
    assert abs(errors.max() + errors.min()) < 0.2
    assert errors.max() > 0.1 and errors.min() < -0.1
    assert abs(result["peak_c"]) < 0.4


def test_nominal_part_bows_one_way_with_equal_ends():
    result = accuracy(NOMINAL, line=LINE, residue=True)
    errors = result["errors_c"]
    assert result["code"] == 8
    # the committed line is rounded to 1e-4 C
    assert errors[1400] == pytest.approx(0.0, abs=1e-4)
    assert errors[0] == pytest.approx(errors[-1], abs=1e-3)
    assert -0.55 < result["peak_c"] < -0.45
    assert errors.max() < 0.01


def test_line_of_a_straight_mu_reads_without_error():
    line = choose_line(front_end_for_mu(lambda t: 0.5 + 1.6e-3 * (t - 30.0)))
    assert line.slope_c == pytest.approx(625.0, rel=1e-5)
    assert line.offset_c == pytest.approx(30.0 - 312.5, abs=1e-3)


def test_line_of_an_odd_cubic_bend_equioscillates():
    # t^3 on |t| <= h is best followed by (3/4) h^2 t, which leaves h^3 / 4 (Chebyshev)
    front_end = front_end_for_mu(lambda t: 0.5 + 1.6e-3 * (t - 30.0) + 1e-8 * (t - 30.0) ** 3)
    line = choose_line(front_end)
    slope = 1 / (1.6e-3 + 0.75 * 70.0 ** 2 * 1e-8)
    assert line.slope_c == pytest.approx(slope, rel=1e-4)
    errors = accuracy(front_end, line=line, residue=True)["errors_c"]
    assert errors.max() == pytest.approx(slope * 1e-8 * 70.0 ** 3 / 4, rel=2e-3)
    assert errors.min() == pytest.approx(-errors.max(), rel=2e-3)


@pytest.mark.parametrize("shift_mv, code", [(1.8, 6), (-1.8, 10)])
def test_trim_moves_the_code_against_a_vbe_shift(shift_mv, code):
    # a code moves VBE by (kT/q) ln 1.035, 0.90 mV at 30 C
    found, readings = trim_search(nominal(VBE_30 + shift_mv * 1e-3), line=LINE, residue=True)
    assert found == code
    assert readings[code] == pytest.approx(30.0, abs=0.05)
    # more current, more VBE, a colder reading
    assert np.all(np.diff(readings) < 0)


def test_trimmed_part_reads_like_the_nominal_one():
    shifted = accuracy(nominal(VBE_30 + 2 * thermal_voltage(30.0) * np.log(1.035)), line=LINE, residue=True)
    plain = accuracy(NOMINAL, line=LINE, residue=True)
    assert shifted["code"] == 6
    assert np.max(np.abs(shifted["errors_c"] - plain["errors_c"])) < 1e-3


def test_count_quantizes_within_one_lsb_set_by_mu():
    # the output stays within (-VBE/4, 4 dVBE], so N1/N - mu lies within [-mu, 1 - mu) LSB
    temperatures, counted = error_curve(NOMINAL, 8, line=LINE)
    _, corrected = error_curve(NOMINAL, 8, line=LINE, residue=True)
    assert temperatures.size == 2801
    lsb = LINE.slope_c / 4096
    mu = (corrected + temperatures - LINE.offset_c) / LINE.slope_c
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
    plain = accuracy(NOMINAL, line=LINE, residue=True)["errors_c"]
    hot_errors = accuracy(NOMINAL, hot, line=LINE, residue=True)["errors_c"] - plain
    everywhere_errors = accuracy(NOMINAL, everywhere, line=LINE, residue=True)["errors_c"] - plain
    assert hot_errors[-1] == pytest.approx(-0.9, abs=0.15)
    assert abs(hot_errors[0]) < 0.05
    assert abs(everywhere_errors[-1]) < 0.6 * abs(hot_errors[-1])


def test_generated_module_holds_the_line():
    from readout_line import module_text
    text = module_text(Line(639.47381, -296.05079, 30.2514), ["The nominal part is a test case."], (0.005, -0.5))
    constants = {}
    exec(text, constants)
    assert constants["SLOPE_C"] == 639.4738 and constants["OFFSET_C"] == -296.0508
    assert constants["TRIM_READING_C"] == 30.251
    assert "Generated by tools/readout_line.py" in text


@pytest.mark.parametrize("aim_c", [30.9, 29.1])
def test_trim_aims_at_the_lines_trim_reading(aim_c):
    # one code moves the reading by about 0.2 C, more current reading colder
    found, readings = trim_search(NOMINAL, line=LINE._replace(trim_reading_c=aim_c), residue=True)
    assert readings[8] == pytest.approx(30.0, abs=0.01)
    assert abs(readings[found] - aim_c) <= 0.15
    assert (found < 8) == (aim_c > 30) and found != 8
    with pytest.raises(ValueError):
        trim_search(NOMINAL, line=LINE._replace(trim_reading_c=np.nan), residue=True)

import numpy as np
import pytest

from mastif_model.figures import (FrontEndFigures, IntegratorFigures, front_end_from_equations,
                                  thermal_voltage)

TEMPERATURES = np.array([-40.0, -5.0, 30.0, 65.0, 100.0])
SCALES = 1.035 ** (np.arange(16) - 8)


def cubic_front_end():
    """vbe cubic in temperature, code and state adding their own offsets."""
    t = TEMPERATURES[None, :, None]
    codes = np.arange(16)[:, None, None]
    states = np.arange(12)[None, None, :]
    vbe = 0.7 - 2e-3 * t + 1e-7 * t ** 3 + 1e-3 * codes + 1e-4 * states
    dvbe = 0.04 + 1.4e-4 * t + 1e-5 * states + 0 * codes
    return FrontEndFigures(TEMPERATURES, vbe, dvbe)


def test_front_end_spline_is_exact_for_a_cubic():
    vbe, dvbe = cubic_front_end().at([12.5, 80.0], trim=[3, 11])
    assert vbe[0, 5] == pytest.approx(0.7 - 2e-3 * 12.5 + 1e-7 * 12.5 ** 3 + 3e-3 + 5e-4, abs=1e-12)
    assert vbe[1, 0] == pytest.approx(0.7 - 0.16 + 1e-7 * 80.0 ** 3 + 11e-3, abs=1e-12)
    assert dvbe[1, 2] == pytest.approx(0.04 + 1.4e-4 * 80.0 + 2e-5, abs=1e-12)
    assert vbe.shape == (2, 12)


def test_front_end_one_code_for_every_temperature():
    vbe, _ = cubic_front_end().at(TEMPERATURES, trim=9)
    assert vbe[:, 0] == pytest.approx(0.7 - 2e-3 * TEMPERATURES + 1e-7 * TEMPERATURES ** 3 + 9e-3)


def test_front_end_save_and_load(tmp_path):
    front_end = cubic_front_end()
    front_end.save(tmp_path / "front_end.npz")
    again = FrontEndFigures.load(tmp_path / "front_end.npz")
    assert np.array_equal(again.vbe, front_end.vbe)
    assert np.array_equal(again.temperatures_c, TEMPERATURES)


@pytest.mark.parametrize("change", [
    dict(temperatures_c=[-40.0, -5.0, 30.0, 65.0]),
    dict(temperatures_c=[-40.0, 30.0, -5.0, 65.0, 100.0]),
    dict(temperatures_c=[-30.0, -5.0, 30.0, 65.0, 100.0]),
    dict(temperatures_c=[-40.0, -5.0, 30.0, 65.0, 90.0]),
    dict(vbe=np.full((16, 5, 11), 0.6)),
    dict(vbe=np.full((15, 5, 12), 0.6)),
    dict(dvbe=np.full((16, 5, 12), np.nan)),
    dict(dvbe=np.full((16, 5, 12), -0.04)),
])
def test_garbled_front_end_fails(change):
    arguments = dict(temperatures_c=TEMPERATURES, vbe=np.full((16, 5, 12), 0.6),
                     dvbe=np.full((16, 5, 12), 0.04))
    arguments.update(change)
    with pytest.raises(ValueError):
        FrontEndFigures(**arguments)


@pytest.mark.parametrize("temperature, trim", [(101.0, 8), (-41.0, 8), (np.nan, 8), (30.0, 16),
                                               (30.0, -1), (30.0, 8.0), ([20.0, 30.0], [1, 2, 3])])
def test_front_end_questions_out_of_range_fail(temperature, trim):
    with pytest.raises(ValueError):
        cubic_front_end().at(temperature, trim)


def test_integrator_is_linear_between_its_temperatures():
    integrator = IntegratorFigures(gain_vbe_after_dvbe=[1.0, 1.0, 1.006], offset=[-1e-3, 0.0, 3e-3])
    figures = integrator.at([-5.0, 30.0, 65.0, 100.0])
    assert figures["gain_vbe_after_dvbe"] == pytest.approx([1.0, 1.0, 1.003, 1.006], abs=1e-12)
    assert figures["offset"] == pytest.approx([-5e-4, 0.0, 1.5e-3, 3e-3], abs=1e-15)
    assert figures["eps"] == pytest.approx([0.0] * 4)
    assert figures["gain_dvbe_after_vbe"] == pytest.approx([1.0] * 4)


@pytest.mark.parametrize("arguments", [
    dict(eps=[0.0, 0.001]),
    dict(gain_dvbe_after_dvbe=[1.0, 2.0, 1.0]),
    dict(eps=[0.0, np.nan, 0.0]),
    dict(leak=[0.0, 0.0, 0.0]),
    dict(temperatures_c=(-40.0, 30.0, 90.0)),
    dict(temperatures_c=(-40.0, 100.0, 30.0)),
])
def test_garbled_integrator_fails(arguments):
    with pytest.raises(ValueError):
        IntegratorFigures(**arguments)


def test_integrator_question_out_of_range_fails():
    with pytest.raises(ValueError):
        IntegratorFigures().at(120.0)


def test_equations_known_answers_at_30_c():
    front_end = front_end_from_equations(TEMPERATURES, 0.65, 1.0, SCALES)
    thermal = thermal_voltage(30.0)
    vbe, dvbe = front_end.at(30.0)
    assert thermal == pytest.approx(0.0261234, abs=1e-7)
    assert dvbe[0] == pytest.approx(np.full(12, thermal * np.log(5)), abs=1e-12)
    assert vbe[0] == pytest.approx(np.full(12, 0.65), abs=1e-12)
    vbe, dvbe = front_end.at(30.0, trim=9)
    assert vbe[0, 0] == pytest.approx(0.65 + thermal * np.log(1.035), abs=1e-12)
    assert dvbe[0, 0] == pytest.approx(thermal * np.log(5), abs=1e-12)


def test_equations_follow_the_saturation_current_law():
    # VBE = (kT/q) ln(I / Is) with I ~ T^1.2 and Is ~ T^5 exp(-EG q / kT), set to 0.65 V at 30 C
    front_end = front_end_from_equations(TEMPERATURES, 0.65, 1.2, SCALES)
    kelvin = np.array([233.15, 373.15])
    thermal = 8.617333262e-5 * kelvin

    def log_current_over_is(t):
        return 1.2 * np.log(t / 303.15) - 5 * np.log(t / 303.15) + 1.125 / (8.617333262e-5 * t)

    constant = 0.65 / (8.617333262e-5 * 303.15) - log_current_over_is(303.15)
    expected = thermal * (constant + log_current_over_is(kelvin))
    vbe, _ = front_end.at([-40.0, 100.0])
    assert vbe[:, 0] == pytest.approx(expected, abs=1e-9)


def test_equations_place_units_and_roles():
    units = np.array([1.01, 1.0, 1.0, 1.0, 1.0, 0.99])
    front_end = front_end_from_equations(TEMPERATURES, 0.65, 1.0, SCALES, units=units,
                                         saturation_mismatch=0.01)
    thermal = thermal_voltage(30.0)
    vbe, dvbe = front_end.at(30.0)
    # state 0: unit 0 on Qa; state 11: unit 5 on Qb
    assert dvbe[0, 0] == pytest.approx(thermal * (np.log(4.99 / 1.01) + 0.01), abs=1e-12)
    assert dvbe[0, 11] == pytest.approx(thermal * (np.log(5.01 / 0.99) - 0.01), abs=1e-12)
    assert vbe[0, 0] - vbe[0, 6] == pytest.approx(-thermal * 0.01, abs=1e-12)
    assert vbe[0, 5] - vbe[0, 1] == pytest.approx(thermal * np.log(0.99), abs=1e-12)


def test_saturation_mismatch_grows_with_xti():
    front_end = front_end_from_equations(TEMPERATURES, 0.65, 1.0, SCALES, saturation_mismatch=0.01)
    _, dvbe = front_end.at(-40.0)
    thermal = thermal_voltage(-40.0)
    growth = 1 + 5 * np.log(233.15 / 303.15)
    assert dvbe[0, 0] - thermal * np.log(5) == pytest.approx(thermal * 0.01 * growth, abs=1e-12)
    assert dvbe[0, 6] - thermal * np.log(5) == pytest.approx(-thermal * 0.01 * growth, abs=1e-12)


@pytest.mark.parametrize("change", [
    dict(trim_scales=np.ones(15)),
    dict(trim_scales=np.r_[0.0, np.ones(15)]),
    dict(units=np.ones(5)),
    dict(units=np.r_[-1.0, np.ones(5)]),
    dict(vbe_30=1.5),
    dict(current_exponent=np.nan),
])
def test_garbled_equations_fail(change):
    arguments = dict(temperatures_c=TEMPERATURES, vbe_30=0.65, current_exponent=1.0,
                     trim_scales=SCALES)
    arguments.update(change)
    with pytest.raises(ValueError):
        front_end_from_equations(**arguments)

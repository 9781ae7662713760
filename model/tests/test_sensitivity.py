import numpy as np
import pytest

from mastif_model.accuracy import Readout
from mastif_model.figures import FrontEndFigures, thermal_voltage
from mastif_model.sensitivity import figure_tolerances, reading_shift, trimmed_shift
from readout_line import TEMPERATURES_C as TEMPERATURES
from readout_line import TRIM_SCALES as SCALES
from readout_line import equations_front_end

NOMINAL, _, _ = equations_front_end()
LINE = Readout(0.5, (640.0,))


def half_density_front_end():
    """Equal DEM states and VBE = 16 dVBE, so mu = 1/2 at every temperature and code 8."""
    dvbe = thermal_voltage(TEMPERATURES) * np.log(5)
    codes = thermal_voltage(TEMPERATURES)[None, :] * np.log(SCALES / SCALES[8])[:, None]
    vbe = np.repeat((16 * dvbe[None, :] + codes)[:, :, None], 12, axis=2)
    return FrontEndFigures(TEMPERATURES, vbe, np.broadcast_to(dvbe[None, :, None], vbe.shape))


def test_gain_of_dvbe_after_vbe_at_half_density():
    # at mu = 1/2 the bits alternate, so every dVBE cycle follows a VBE cycle and
    # dT = A mu (1 - mu) dg = 160 C per unit of gain
    front_end = half_density_front_end()
    shift = reading_shift(front_end, {"gain_dvbe_after_vbe": 1e-3}, [30.0], readout=LINE)
    assert shift[0] == pytest.approx(0.160, rel=0.02)
    shift = reading_shift(front_end, {"gain_vbe_after_dvbe": 1e-3}, [30.0], readout=LINE)
    assert shift[0] == pytest.approx(-0.160, rel=0.02)
    shift = reading_shift(front_end, {"gain_dvbe_after_dvbe": 1e-3}, [30.0], readout=LINE)
    assert abs(shift[0]) < 0.002


def test_equal_gains_leave_the_reading():
    changes = {name: 2e-3 for name in ("gain_dvbe_after_dvbe", "gain_dvbe_after_vbe",
                                       "gain_vbe_after_dvbe", "gain_vbe_after_vbe")}
    assert np.max(np.abs(reading_shift(NOMINAL, changes))) < 0.01


def test_tolerances_of_the_nominal_part():
    tolerances = figure_tolerances(NOMINAL, 0.1)
    # the gains of a kind after the other kind meet near mu = 1/2, at about 160 C per unit
    assert tolerances["gain_dvbe_after_vbe"] == pytest.approx(0.1 / 160.6, rel=0.05)
    assert tolerances["gain_vbe_after_dvbe"] == pytest.approx(0.1 / 160.6, rel=0.05)
    assert tolerances["gain_dvbe_after_dvbe"] > 2 * tolerances["gain_dvbe_after_vbe"]
    assert 0.0005 < tolerances["eps"] < 0.005
    assert figure_tolerances(NOMINAL, 0.2)["eps"] == pytest.approx(2 * tolerances["eps"], rel=1e-6)


def test_garbled_changes_fail():
    for changes in ({"gain": 1e-3}, {"offset": 1e-3}, {"eps": np.nan}):
        with pytest.raises(ValueError):
            reading_shift(NOMINAL, changes)
    for shift in (0.0, -0.1, np.inf):
        with pytest.raises(ValueError):
            figure_tolerances(NOMINAL, shift)


def test_trim_takes_out_the_shift_at_30c():
    changes = {"gain_dvbe_after_vbe": 1e-3}
    shift = reading_shift(NOMINAL, changes, [-40.0, 30.0, 100.0])
    trimmed = trimmed_shift(NOMINAL, changes, [-40.0, 30.0, 100.0])
    assert trimmed[1] == pytest.approx(0.0, abs=1e-9)
    assert trimmed[0] == pytest.approx(shift[0] - shift[1], abs=1e-9)
    # most of a gain's shift is the same at every temperature
    assert np.max(np.abs(trimmed)) < 0.5 * np.max(np.abs(shift))

import numpy as np
import pytest

from mastif_model.accuracy import FIXED_READOUT
from mastif_model.noise import cycle_noise, mean_cycle_noise, resolution
from readout_line import equations_front_end

NOMINAL, _, _ = equations_front_end()
LSB_C = FIXED_READOUT.slope_c / 4096


def test_sources_reach_the_output_with_their_own_transfer():
    # a farad of capacitance leaves no kT/C to speak of
    dvbe_cycle, vbe_cycle = cycle_noise(0.0, 1e-4, 0.0, 1.0, 27.0)
    assert dvbe_cycle == pytest.approx(4e-4, rel=1e-6) and vbe_cycle < 1e-9
    dvbe_cycle, vbe_cycle = cycle_noise(1e-4, 0.0, 0.0, 1.0, 27.0)
    assert vbe_cycle == pytest.approx(2.5e-5, rel=1e-6) and dvbe_cycle < 1e-9
    dvbe_cycle, vbe_cycle = cycle_noise(0.0, 0.0, 1e-4, 1.0, 27.0)
    assert dvbe_cycle == pytest.approx(3.125e-4, rel=1e-6)
    assert vbe_cycle == pytest.approx(3.125e-4, rel=1e-6)


def test_ktc_known_answer():
    # 50 fF units and Cint 400 fF at 300.15 K, with 4 kT n Cu / Cint^2 + 2 kT / Cint for n units
    dvbe_cycle, vbe_cycle = cycle_noise(0.0, 0.0, 0.0, 50e-15, 27.0)
    assert dvbe_cycle == pytest.approx(np.sqrt(8.28804e-8 + 2.07201e-8), rel=1e-5)
    assert vbe_cycle == pytest.approx(np.sqrt(5.18003e-9 + 2.07201e-8), rel=1e-5)


@pytest.mark.parametrize("arguments", [
    (np.nan, 0.0, 0.0, 50e-15, 27.0),
    (0.0, -1e-4, 0.0, 50e-15, 27.0),
    (0.0, 0.0, 0.0, 0.0, 27.0),
    (0.0, 0.0, 0.0, 50e-15, 400.0),
])
def test_garbled_noise_figures_fail(arguments):
    with pytest.raises(ValueError):
        cycle_noise(*arguments)


def test_mean_cycle_noise_weights_by_mu():
    assert mean_cycle_noise(3e-4, 1e-4, 0.5) == pytest.approx(np.sqrt(5e-8))
    assert mean_cycle_noise(3e-4, 1e-4, 0.25) == pytest.approx(np.sqrt(7e-8))
    for mu in (0.0, 1.2, np.nan):
        with pytest.raises(ValueError):
            mean_cycle_noise(3e-4, 1e-4, mu)


def test_quantization_alone_is_an_lsb_over_root_twelve():
    # the cubic's slope, and so the LSB, is 1.6 % less at -40 C than at 30 C
    result = resolution(NOMINAL, 0.0)
    vbe, dvbe = NOMINAL.at(np.array([-40.0, 30.0, 100.0]))
    rise = 16 * dvbe.mean(axis=1) / (vbe.mean(axis=1) + 16 * dvbe.mean(axis=1)) - FIXED_READOUT.mu0
    slope = sum(power * value * rise ** (power - 1)
                for power, value in enumerate(FIXED_READOUT.coefficients, 1))
    assert slope[0] < 0.99 * FIXED_READOUT.slope_c
    assert result["rms_c"] == pytest.approx(slope / 4096 / np.sqrt(12), rel=0.005)


def test_noise_adds_to_the_quantization():
    # the count carries the sum of 4096 noise samples, sigma / (sqrt(N) (4 dVBE + VBE/4)) in mu
    vbe, dvbe = NOMINAL.at(30.0)
    step = 4 * dvbe.mean() + vbe.mean() / 4
    expected = np.hypot(LSB_C / np.sqrt(12), FIXED_READOUT.slope_c * 5e-3 / (64 * step))
    result = resolution(NOMINAL, 5e-3, temperatures_c=[30.0], repeats=400)
    assert result["rms_c"][0] == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("noise, worst", [([5e-3, 1e-3], 0.0), ([1e-3, 5e-3], 60.0)])
def test_worst_temperature_either_way(noise, worst):
    result = resolution(NOMINAL, noise, temperatures_c=[0.0, 60.0], repeats=50)
    assert result["worst_temperature_c"] == worst
    assert result["worst_c"] == pytest.approx(result["rms_c"].max())
    assert result["rms_c"].min() < 0.7 * result["worst_c"]


@pytest.mark.parametrize("arguments", [
    dict(noise_rms=np.nan),
    dict(noise_rms=-1e-3),
    dict(noise_rms=[1e-3, 1e-3, 1e-3]),
    dict(noise_rms=1e-3, repeats=5),
    dict(noise_rms=1e-3, temperatures_c=[]),
    dict(noise_rms=1e-3, temperatures_c=[120.0]),
])
def test_garbled_resolution_inputs_fail(arguments):
    with pytest.raises(ValueError):
        resolution(NOMINAL, temperatures_c=arguments.pop("temperatures_c", [30.0, 60.0]),
                   **arguments)

import numpy as np
import pytest

from mastif_model.batch import IDEAL_INTEGRATOR, corrected_mu, run_conversions
from mastif_model.loop import LoopFigures, run_loop

VBE = np.linspace(0.640, 0.662, 12)
DVBE = np.linspace(0.0410, 0.0422, 12)
INTEGRATOR = dict(gain_dvbe_after_dvbe=0.9987, gain_dvbe_after_vbe=1.0028,
                  gain_vbe_after_dvbe=0.9995, gain_vbe_after_vbe=1.0011, eps=-0.0041, offset=2e-4)


@pytest.mark.parametrize("start_state", [0, 7])
def test_equals_run_loop_bit_for_bit(start_state):
    bits, outputs = run_loop(LoopFigures(vbe=VBE, dvbe=DVBE, **INTEGRATOR), 4096, start_state)
    counts, finals, streams = run_conversions(VBE[None, :], DVBE[None, :], 4096, INTEGRATOR,
                                              start_state=start_state, bits=True)
    assert np.array_equal(streams[0], bits)
    assert counts[0] == bits.sum()
    assert finals[0] == outputs[-1]


def test_each_loop_runs_on_its_own_figures():
    vbe = np.stack([VBE, VBE + 0.05, VBE - 0.04])
    dvbe = np.stack([DVBE, DVBE * 1.1, DVBE * 0.9])
    eps = np.array([0.0, 0.002, -0.003])
    integrator = dict(IDEAL_INTEGRATOR, eps=eps)
    counts, finals = run_conversions(vbe, dvbe, 1000, integrator)
    for row in range(3):
        bits, outputs = run_loop(LoopFigures(vbe=vbe[row], dvbe=dvbe[row], eps=eps[row]), 1000)
        assert counts[row] == bits.sum() and finals[row] == outputs[-1]


def test_vbe_step_takes_the_weight_of_its_own_unit():
    vbe = np.full(12, 0.5)
    vbe[1] = 0.2
    dvbe = np.full(12, 0.05)
    dvbe[0] = 0.1
    weights = np.ones(16)
    weights[:2] = 1.3, 0.7
    # dVBE in state 0, then VBE twice in state 1 with units 0 and 1
    counts, finals, streams = run_conversions(vbe[None, :], dvbe[None, :], 3, weights=weights,
                                              bits=True)
    assert list(streams[0]) == [0, 1, 1]
    assert counts[0] == 2
    assert finals[0] == pytest.approx(0.4 - 0.25 * 0.2 * 1.3 - 0.25 * 0.2 * 0.7, abs=1e-15)


def test_capacitor_mismatch_averages_over_the_vbe_units():
    generator = np.random.default_rng(3)
    weights = 1 + 0.005 * generator.standard_normal(16)
    weights /= weights.mean()
    vbe, dvbe = np.tile(VBE, (5, 1)), np.tile(DVBE, (5, 1)) * np.linspace(0.8, 1.2, 5)[:, None]
    plain = corrected_mu(*run_conversions(vbe, dvbe), vbe, dvbe)
    weighted = corrected_mu(*run_conversions(vbe, dvbe, weights=weights), vbe, dvbe)
    assert np.max(np.abs(weighted - plain)) < 1e-5


def test_corrected_mu_of_an_ideal_loop_is_the_charge_balance():
    vbe, dvbe = np.full((1, 12), 0.650), np.full((1, 12), 0.0416)
    counts, finals = run_conversions(vbe, dvbe, 128)
    mu = corrected_mu(counts, finals, vbe, dvbe, 128)
    assert mu[0] == pytest.approx(4 * 0.0416 / (4 * 0.0416 + 0.650 / 4), abs=1e-12)
    assert abs(counts[0] / 128 - mu[0]) > 1e-4


def test_noise_repeats_with_the_seed_and_moves_the_counts():
    vbe, dvbe = np.tile(VBE, (50, 1)), np.tile(DVBE, (50, 1))
    quiet, _ = run_conversions(vbe, dvbe)
    first, _ = run_conversions(vbe, dvbe, noise_rms=0.01, generator=np.random.default_rng(5))
    second, _ = run_conversions(vbe, dvbe, noise_rms=0.01, generator=np.random.default_rng(5))
    assert np.array_equal(first, second)
    assert np.all(quiet == quiet[0]) and np.ptp(first) > 0


@pytest.mark.parametrize("change", [
    dict(vbe=np.full((2, 11), 0.65)),
    dict(vbe=np.full((2, 12), np.nan)),
    dict(dvbe=np.full((2, 12), -0.04)),
    dict(dvbe=np.full((3, 12), 0.04)),
    dict(cycles=0),
    dict(start_state=12),
    dict(integrator={"eps": 0.0}),
    dict(integrator=dict(IDEAL_INTEGRATOR, gain_vbe_after_vbe=2.0)),
    dict(integrator=dict(IDEAL_INTEGRATOR, eps=np.array([0.0, 0.0, 0.0]))),
    dict(weights=np.full(16, 1.01)),
    dict(weights=np.ones(15)),
    dict(weights=np.r_[np.nan, np.ones(15)]),
    dict(noise_rms=-1e-3, generator=np.random.default_rng(0)),
    dict(noise_rms=1e-3),
])
def test_garbled_inputs_fail(change):
    arguments = dict(vbe=np.full((2, 12), 0.65), dvbe=np.full((2, 12), 0.04), cycles=64)
    arguments.update(change)
    with pytest.raises(ValueError):
        run_conversions(**arguments)


def test_garbled_residue_inputs_fail():
    vbe, dvbe = np.full((2, 12), 0.65), np.full((2, 12), 0.04)
    with pytest.raises(ValueError):
        corrected_mu([10, 20], [0.1], vbe, dvbe, 64)
    with pytest.raises(ValueError):
        corrected_mu([10, 70], [0.1, 0.1], vbe, dvbe, 64)
    with pytest.raises(ValueError):
        corrected_mu([10, 20], [0.1, np.nan], vbe, dvbe, 64)

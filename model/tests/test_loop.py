import numpy as np
import pytest

from mastif_model.loop import LoopFigures, dem_sequence, fit_integrator, run_loop, steps_of_run
from mastif_model.residue import residue_corrected_mu

VBE = [0.650] * 12
DVBE = [0.0416] * 12


def test_dem_sequence_steps_after_dvbe_only():
    states, units = dem_sequence([0, 1, 1, 0, 0, 1])
    assert list(states) == [0, 1, 1, 1, 2, 3]
    assert list(units) == [0, 0, 1, 2, 2, 2]


def test_dem_sequence_wraps_through_the_swap():
    states, _ = dem_sequence([0] * 13, start_state=10)
    assert list(states[:4]) == [10, 11, 0, 1]
    assert states[12] == (10 + 12) % 12


def test_dem_sequence_vbe_unit_wraps_at_sixteen():
    _, units = dem_sequence([1] * 18)
    assert units[16] == 0 and units[17] == 1


@pytest.mark.parametrize("bits", [[0, 2, 1], [[0, 1]], [0, 0.5]])
def test_dem_sequence_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        dem_sequence(bits)


def test_ideal_loop_residue_corrected_mu_known_answer():
    bits, outputs = run_loop(LoopFigures(vbe=VBE, dvbe=DVBE), 128)
    assert bits[0] == 0
    step_dvbe, step_vbe = steps_of_run(bits, outputs)
    assert step_dvbe == pytest.approx(4 * 0.0416)
    assert step_vbe == pytest.approx(0.650 / 4)
    mu = residue_corrected_mu(bits, outputs[0], outputs[-1], step_dvbe + step_vbe)
    assert mu == pytest.approx(4 * 0.0416 / (4 * 0.0416 + 0.650 / 4), abs=1e-12)


def test_loop_density_tracks_charge_balance():
    figures = LoopFigures(vbe=VBE, dvbe=DVBE)
    bits, _ = run_loop(figures, 4096)
    plus, minus = 4 * 0.0416, 0.650 / 4
    assert abs(bits.mean() - plus / (plus + minus)) < 2 / 4096


def test_gains_move_mu_the_right_way():
    base = run_loop(LoopFigures(vbe=VBE, dvbe=DVBE), 4096)[0].mean()
    more_dvbe = run_loop(LoopFigures(vbe=VBE, dvbe=DVBE, gain_dvbe_after_dvbe=1.05,
                                     gain_dvbe_after_vbe=1.05), 4096)[0].mean()
    more_vbe = run_loop(LoopFigures(vbe=VBE, dvbe=DVBE, gain_vbe_after_dvbe=1.05,
                                    gain_vbe_after_vbe=1.05), 4096)[0].mean()
    assert more_dvbe > base + 0.005
    assert more_vbe < base - 0.005


def test_dvbe_after_vbe_gain_only_acts_after_vbe_cycles():
    figures = LoopFigures(vbe=VBE, dvbe=DVBE, gain_dvbe_after_vbe=0.9)
    assert figures.step(0, 1, 0) == pytest.approx(0.9 * 4 * 0.0416)
    assert figures.step(0, 0, 0) == pytest.approx(4 * 0.0416)
    assert figures.step(1, 0, 0) == pytest.approx(-0.650 / 4)


def test_dvbe_of_each_state_is_used():
    dvbe = list(DVBE)
    dvbe[3] = 0.05
    figures = LoopFigures(vbe=VBE, dvbe=dvbe)
    assert figures.step(0, 0, 3) == pytest.approx(0.2)
    assert figures.step(0, 0, 4) == pytest.approx(4 * 0.0416)


def synthetic_run(truth, bits, start=0.0):
    states, _ = dem_sequence(bits)
    previous = np.concatenate(([0], bits[:-1]))
    outputs = [start]
    for bit, before, state in zip(bits, previous, states):
        held = outputs[-1]
        outputs.append(held + truth.eps * held + truth.step(bit, before, state))
    return states, previous, np.array(outputs)


@pytest.mark.parametrize("eps", [0.0086, -0.004])
def test_fit_recovers_known_gains_and_eps(eps):
    vbe = np.linspace(0.64, 0.66, 12)
    dvbe = np.linspace(0.041, 0.042, 12)
    truth = LoopFigures(vbe=vbe, dvbe=dvbe, gain_dvbe_after_dvbe=0.957, gain_dvbe_after_vbe=1.0,
                        gain_vbe_after_dvbe=0.995, gain_vbe_after_vbe=1.003, eps=eps)
    generator = np.random.default_rng(1)
    bits = np.zeros(64, dtype=int)
    output = 0.0
    for cycle in range(1, 64):
        bits[cycle] = int(output > generator.uniform(-0.2, 0.2))
        output += 0.16 * (-1 if bits[cycle] else 1)
    states, previous, outputs = synthetic_run(truth, bits)
    figures, residual = fit_integrator(bits, previous, outputs, states, vbe, dvbe)
    assert residual < 1e-9
    assert figures["gain_dvbe_after_dvbe"] == pytest.approx(0.957, abs=1e-9)
    assert figures["gain_vbe_after_vbe"] == pytest.approx(1.003, abs=1e-9)
    assert figures["eps"] == pytest.approx(eps, abs=1e-9)
    assert set(figures) == {"gain_dvbe_after_dvbe", "gain_dvbe_after_vbe", "gain_vbe_after_dvbe",
                            "gain_vbe_after_vbe", "eps"}


def test_fit_without_a_kind_fails():
    bits = np.array([0, 1] * 16)
    states, previous, outputs = synthetic_run(LoopFigures(vbe=VBE, dvbe=DVBE), bits)
    with pytest.raises(ValueError):
        fit_integrator(bits, previous, outputs, states, VBE, DVBE)


def test_fit_with_garbled_outputs_fails():
    bits = np.array([0, 0, 1, 1] * 8)
    states, previous, outputs = synthetic_run(LoopFigures(vbe=VBE, dvbe=DVBE), bits)
    outputs[5] = np.nan
    with pytest.raises(ValueError):
        fit_integrator(bits, previous, outputs, states, VBE, DVBE)
    with pytest.raises(ValueError):
        fit_integrator(bits, previous, outputs[:-1], states, VBE, DVBE)


@pytest.mark.parametrize("kwargs", [
    dict(vbe=[0.65] * 11, dvbe=[0.04] * 12),
    dict(vbe=[0.65] * 12, dvbe=[-0.04] * 12),
    dict(vbe=[float("nan")] * 12, dvbe=[0.04] * 12),
    dict(vbe=[0.65] * 12, dvbe=[0.04] * 12, eps=0.5),
    dict(vbe=[0.65] * 12, dvbe=[0.04] * 12, gain_vbe_after_vbe=2.0),
])
def test_garbled_loop_figures_fail(kwargs):
    with pytest.raises(ValueError):
        LoopFigures(**kwargs)

"""The accuracy bench's readers and the capacitor weights, on printouts with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from accuracy import TEMPERATURES_C, read_sweep  # noqa: E402
from integrator import capacitor_weights  # noqa: E402
from mastif_model.loop import TRANSFER_DVBE, TRANSFER_VBE, dem_sequence, fit_integrator  # noqa: E402


def sweep_text(skip=None, extra=""):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code in range(16):
        for state in range(12):
            if (code, state) == skip:
                continue
            vbe = " ".join(f"{0.7 - 0.002 * t / 35 + 0.001 * code + 1e-5 * state:.6f}" for t in TEMPERATURES_C)
            dvbe = " ".join(f"{0.04 + 0.0001 * t / 35 + 1e-6 * state:.7f}" for t in TEMPERATURES_C)
            lines.append(f'"sweep {code} {state} vbe {vbe}"')
            lines.append(f'"sweep {code} {state} dvbe {dvbe}"')
    return "\n".join(lines) + extra + "\n"


def test_sweep_is_read_by_code_temperature_and_state():
    vbe, dvbe = read_sweep(sweep_text())
    assert vbe.shape == (16, len(TEMPERATURES_C), 12)
    # code 3, 65 C (index 3), state 5
    assert vbe[3, 3, 5] == pytest.approx(0.7 - 0.002 * 65 / 35 + 0.003 + 5e-5, abs=2e-6)
    assert dvbe[0, 0, 11] == pytest.approx(0.04 - 0.0001 * 40 / 35 + 11e-6, abs=2e-7)
    # temperature runs along the second axis, rising for dVBE
    assert np.all(np.diff(dvbe[8, :, 0]) > 0)


def test_sweep_with_a_missing_state_fails():
    with pytest.raises(ValueError, match="no vbe"):
        read_sweep(sweep_text(skip=(7, 4)))


@pytest.mark.parametrize("extra", ['\n"sweep 2 3 vbe 0.7 0.6"', '\n"sweep 2 3 gain 1 1 1 1 1"',
                                   '\n"sweep 2 3 vbe 0.7 0.6 0.5 0.4 x"', '\n"sweep 2 3 vbe 1 1 1 1 1"',
                                   '\n"sweep 16 0 vbe 1 1 1 1 1"'])
def test_garbled_or_repeated_sweep_lines_fail(extra):
    with pytest.raises(ValueError):
        read_sweep(sweep_text(extra=extra))


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        read_sweep("")


def test_capacitor_weights_average_the_two_sides():
    positive = np.full(16, 100e-15)
    negative = np.full(16, 100e-15)
    positive[3] = 102e-15
    negative[3] = 101e-15
    weights = capacitor_weights(positive, negative)
    assert weights.mean() == pytest.approx(1.0, abs=1e-12)
    # unit 3 is 2 % and 1 % above its side's others, less the share it adds to the mean
    assert weights[3] == pytest.approx((102 / (1600 + 2) * 16 + 101 / (1600 + 1) * 16) / 2, rel=1e-12)
    assert weights[0] < 1 < weights[3]


@pytest.mark.parametrize("positive,negative", [(np.ones(15), np.ones(16)), (np.ones(16), -np.ones(16)),
                                               (np.full(16, np.nan), np.ones(16))])
def test_garbled_capacitors_fail(positive, negative):
    with pytest.raises(ValueError):
        capacitor_weights(positive, negative)


def test_fit_takes_the_capacitor_weights_out_of_the_vbe_gains():
    generator = np.random.default_rng(5)
    bits = np.array([0] + list(generator.integers(0, 2, 47)))
    states, units = dem_sequence(bits)
    previous = np.concatenate(([0], bits[:-1]))
    vbe = np.full(12, 0.66)
    dvbe = np.full(12, 0.042)
    unit_weights = 1 + 0.01 * (np.arange(16) - 7.5) / 7.5
    weights = unit_weights[units]
    outputs = [0.0]
    for bit, state, weight in zip(bits, states, weights):
        step = -TRANSFER_VBE * weight * vbe[state] if bit else TRANSFER_DVBE * dvbe[state]
        outputs.append(outputs[-1] + step + 0.002 * outputs[-1])
    figures, residual = fit_integrator(bits, previous, outputs, states, vbe, dvbe, weights)
    assert residual < 1e-9
    assert figures["gain_vbe_after_dvbe"] == pytest.approx(1.0, abs=1e-9)
    assert figures["eps"] == pytest.approx(0.002, abs=1e-9)
    unweighted, residual = fit_integrator(bits, previous, outputs, states, vbe, dvbe)
    assert residual > 1e-5
    with pytest.raises(ValueError):
        fit_integrator(bits, previous, outputs, states, vbe, dvbe, weights[:-1])


def test_balanced_bits_hold_every_kind_after_every_kind():
    from integrator import balanced_bits, bit_sequence
    vbe, dvbe = np.full(12, 0.78), np.full(12, 0.034)
    bits = balanced_bits(vbe, dvbe, 20, 20261222)
    previous = np.concatenate(([0], bits[:-1]))
    counts = [np.count_nonzero((bits == b) & (previous == p)) for b in (0, 1) for p in (0, 1)]
    assert min(counts) >= 3 and bits[0] == 0 and bits.size == 20
    # the first seed that serves is kept, so a bench's sequence only moves when it must
    first = bit_sequence(np.full(12, 0.66), np.full(12, 0.042), 64, 20261222)
    assert np.array_equal(balanced_bits(np.full(12, 0.66), np.full(12, 0.042), 64, 20261222), first)
    with pytest.raises(ValueError):
        balanced_bits(vbe, dvbe, 6, 1, tries=3)


def test_sweep_line_with_a_note_after_it_is_read():
    lines = sweep_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith('"sweep 10 10 vbe'))
    lines[index] += "Note: Starting dynamic gmin stepping"
    vbe, _ = read_sweep("\n".join(lines))
    assert vbe[10, 0, 10] == pytest.approx(0.7 + 0.002 * 40 / 35 + 0.010 + 1e-4, abs=2e-6)


def ideal_outputs(bits, vbe, dvbe, first_error=0.0, eps=0.0):
    states, _ = dem_sequence(bits)
    outputs = [0.0]
    for cycle, (bit, state) in enumerate(zip(bits, states)):
        step = -TRANSFER_VBE * vbe[state] if bit else TRANSFER_DVBE * dvbe[state]
        outputs.append(outputs[-1] + step + eps * outputs[-1] + (first_error if cycle == 0 else 0.0))
    return np.array(outputs), states


def test_the_cycle_after_reset_is_left_out_of_the_fit():
    vbe, dvbe = np.full(12, 0.66), np.full(12, 0.0425)
    bits = np.array([0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1])
    # the first step 0.4 mV long, as the cycle after the reset cycle is in the circuit
    outputs, states = ideal_outputs(bits, vbe, dvbe, first_error=4e-4, eps=-0.001)
    previous = np.concatenate(([0], bits[:-1]))
    whole, _ = fit_integrator(bits, previous, outputs, states, vbe, dvbe, least=2)
    left_out, residual = fit_integrator(bits[1:], previous[1:], outputs[1:], states[1:], vbe, dvbe, least=2)
    assert residual < 1e-9
    assert left_out["gain_dvbe_after_dvbe"] == pytest.approx(1.0, abs=1e-9)
    assert left_out["eps"] == pytest.approx(-0.001, abs=1e-9)
    assert abs(whole["gain_dvbe_after_dvbe"] - 1) > 5e-4
    with pytest.raises(ValueError):
        fit_integrator(bits[1:], previous[1:], outputs[1:], states[1:], vbe, dvbe)


def test_one_deck_loads_each_temperature_and_its_waves():
    from accuracy import INTEGRATOR_TEMPERATURES_C, integrator_runs_deck
    vbe, dvbe = np.full(12, 0.66), np.full(12, 0.0425)
    bits = [np.array([0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1]), np.array([0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1]),
            np.array([0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 1])]
    runs = [(t, b, f"/x/integrator_{t}.data") for t, b in zip(INTEGRATOR_TEMPERATURES_C, bits)]
    deck = integrator_runs_deck("/corner/header.spice", "/corner/cells.spice", runs, 1.8)
    lines = deck.splitlines()
    temperatures = [line for line in lines if line.startswith("option temp=")]
    assert temperatures == [f"option temp={t}" for t in INTEGRATOR_TEMPERATURES_C]
    # the second run repeats the first's bits, so its waves stay; the third changes bs
    first_alter = next(i for i, line in enumerate(lines) if line.startswith("alter"))
    assert first_alter > lines.index("option temp=30")
    assert any(line.startswith("alter @vbs[pwl] = [ ") for line in lines)
    assert sum(line.startswith("tran ") for line in lines) == 3
    assert sum(line.startswith("wrdata /x/integrator_") for line in lines) == 3
    assert "xbbs bs_in 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2" in lines
    # each run stops a tenth of a microsecond after its last cycle
    shorter = integrator_runs_deck("/h", "/n", [runs[0], (100, bits[2][:9], "/x/y.data")], 1.8)
    stops = [line.split()[2] for line in shorter.splitlines() if line.startswith("tran ")]
    assert stops == ["12.600u", "10.600u"]

import numpy as np
import pytest

from mastif_model import (BlockFigures, charge_balance_mu, dem_rule_violations, read_cycles,
                          residue_corrected_mu, run_bitstream)


def test_residue_correction_is_exact_for_an_ideal_loop():
    figures = BlockFigures(vbe=0.650, dvbe=0.0416)
    bits, state = run_bitstream(figures, 128)
    step = figures.vbe + 16 * figures.dvbe
    mu = residue_corrected_mu(bits, 0.0, state, step)
    assert mu == pytest.approx(charge_balance_mu(figures), abs=1e-12)
    # the plain count is only good to about 1/128
    assert abs(bits.mean() - mu) > 1e-4


def test_residue_sign_matters():
    bits = np.array([0, 1, 0, 1])
    up = residue_corrected_mu(bits, 0.0, 0.2, 1.0)
    down = residue_corrected_mu(bits, 0.2, 0.0, 1.0)
    assert up == pytest.approx(0.55)
    assert down == pytest.approx(0.45)


@pytest.mark.parametrize("args", [
    ([], 0.0, 0.0, 1.0),
    ([0, 2, 1], 0.0, 0.0, 1.0),
    ([0, 1], 0.0, float("nan"), 1.0),
    ([0, 1], 0.0, 0.0, 0.0),
])
def test_residue_garbled_inputs_fail(args):
    with pytest.raises(ValueError):
        residue_corrected_mu(*args)


def synthetic_run(bits, resets, outputs, period=1e-6, vdd=1.8, step=1e-9):
    """gck high in the first half of each cycle; bs and int_rst change at 0.3 of a cycle; the
    output ramps to the cycle's value during the second half and holds through the edge."""
    time = np.arange(0, period * (len(bits) + 1), step)
    phase = (time % period) / period
    cycle = np.minimum((time // period).astype(int), len(bits) - 1)
    gck = np.where(phase < 0.5, vdd, 0.0)
    bs = np.array(bits)[cycle] * vdd
    int_rst = np.array(resets)[cycle] * vdd
    previous = np.concatenate([[0.0], outputs])[cycle]
    target = np.array(outputs)[cycle]
    ramp = np.clip((phase - 0.5) / 0.3, 0, 1)
    output = previous + (target - previous) * ramp
    return time, gck, bs, int_rst, output


def test_read_cycles_known_answer():
    bits = [0, 0, 1, 0, 1]
    resets = [1, 0, 0, 0, 0]
    outputs = [0.0, 0.17, 0.01, 0.18, 0.02]
    time, gck, bs, int_rst, output = synthetic_run(bits, resets, outputs)
    read_bits, read_outputs, read_resets = read_cycles(time, gck, bs, int_rst, output, 1.8)
    # each rising edge of gck closes the cycle before it
    assert list(read_bits) == bits
    assert list(read_resets) == resets
    assert read_outputs == pytest.approx(outputs, abs=1e-6)


def test_read_cycles_takes_the_rising_edge():
    bits = [0, 1, 0, 1]
    outputs = [0.0, 0.2, -0.1, 0.3]
    time, gck, bs, int_rst, output = synthetic_run(bits, [0, 0, 0, 0], outputs)
    # with the clock inverted the edges fall mid-cycle, where the output is still moving
    _, inverted, _ = read_cycles(time, 1.8 - gck, bs, int_rst, output, 1.8)
    assert inverted != pytest.approx(outputs[:len(inverted)], abs=1e-3)


def test_read_cycles_rejects_garbled_waveforms():
    time, gck, bs, int_rst, output = synthetic_run([0, 1, 0], [1, 0, 0], [0.0, 0.1, 0.0])
    with pytest.raises(ValueError):
        read_cycles(time[:-1], gck, bs, int_rst, output, 1.8)
    output = output.copy()
    output[10] = np.nan
    with pytest.raises(ValueError):
        read_cycles(time, gck, bs, int_rst, output, 1.8)
    with pytest.raises(ValueError):
        read_cycles(time[::-1], gck, bs, int_rst, output, 1.8)


def selects_for(pointers):
    rows = []
    for state in pointers:
        row = [0] * 7
        row[state % 6] = 1
        row[6] = state // 6
        rows.append(row)
    return np.array(rows)


def test_dem_rule_known_answer():
    bits = [0, 1, 0, 0, 1, 0, 0, 0, 0]
    resets = [0] * len(bits)
    # steps after each 0; the sixth step wraps to unit 0 with the roles swapped
    pointers = [0, 1, 1, 2, 3, 3, 4, 5, 6]
    assert dem_rule_violations(bits, resets, selects_for(pointers)) == 0
    # a pointer that steps after every cycle breaks the rule after each VBE cycle
    every = [0, 1, 2, 3, 4, 5, 6, 7, 8]
    assert dem_rule_violations(bits, resets, selects_for(every)) == 2
    # no step after a dVBE cycle is a violation too
    stuck = [0, 0, 0, 1, 2, 2, 3, 4, 5]
    assert dem_rule_violations(bits, resets, selects_for(stuck)) == 1


def test_dem_rule_reset_cycles_hold_and_garbled_rows_fail():
    assert dem_rule_violations([0, 0, 1], [1, 0, 0], selects_for([3, 3, 4])) == 0
    rows = selects_for([0, 1, 1])
    rows[1, 2] = 1
    assert dem_rule_violations([0, 1, 0], [0, 0, 0], rows) == 2
    with pytest.raises(ValueError):
        dem_rule_violations([0, 1], [0, 0], np.zeros((2, 6)))


def test_read_cycles_samples_logic_levels():
    bits = [0, 1, 1, 0]
    time, gck, bs, int_rst, output = synthetic_run(bits, [0, 0, 0, 0], [0.0, 0.1, 0.0, 0.1])
    read_bits, _, _, levels = read_cycles(time, gck, bs, int_rst, output, 1.8, logic=[1.8 - bs])
    assert list(levels[:, 0]) == [1 - b for b in read_bits]


def strobe_waves(held_values, period=1e-6):
    """A strobe 10 ns after each cycle edge and an output that holds one value a cycle."""
    time = np.arange(0, period * (len(held_values) + 1), 1e-9)
    strobe = np.where((time % period > 10e-9) & (time % period < 60e-9), 1.8, 0.0)
    output = np.array([held_values[min(int(t // period), len(held_values) - 1)] for t in time])
    ends = period * np.arange(len(held_values)) + 1e-9
    return time, strobe, output, ends


def test_decisions_follow_the_sign_known_answer():
    from mastif_model.residue import decisions_against_output
    held = [0.05, -0.02, 0.003, -0.2, 0.1]
    time, strobe, output, ends = strobe_waves(held)
    # bit i is decided on the output held after edge i - 1
    right = [0, 1, 0, 1, 0]
    result = decisions_against_output(time, strobe, output, ends, right, 1.8, range(1, 5), 5e-3)
    assert result == dict(count=4, against=0, wrong=0, worst=0.0)
    swapped = [0, 0, 1, 0, 1]
    result = decisions_against_output(time, strobe, output, ends, swapped, 1.8, range(1, 5), 5e-3)
    assert result["against"] == 4
    assert result["wrong"] == 3
    assert result["worst"] == pytest.approx(0.2)


def test_small_wrong_decision_is_counted_but_not_beyond_the_margin():
    from mastif_model.residue import decisions_against_output
    time, strobe, output, ends = strobe_waves([0.003, -0.004, 0.01])
    result = decisions_against_output(time, strobe, output, ends, [0, 0, 0], 1.8, range(1, 3), 5e-3)
    assert result["against"] == 1 and result["wrong"] == 0
    assert result["worst"] == pytest.approx(0.003)


def test_decisions_without_a_strobe_fail():
    from mastif_model.residue import decisions_against_output
    time, strobe, output, ends = strobe_waves([0.05, -0.05, 0.05])
    with pytest.raises(ValueError):
        decisions_against_output(time, np.zeros_like(strobe), output, ends, [0, 1, 0], 1.8,
                                 range(1, 3), 5e-3)
    with pytest.raises(ValueError):
        decisions_against_output(time, strobe, output[:-1], ends, [0, 1, 0], 1.8, range(1, 3), 5e-3)
    with pytest.raises(ValueError):
        decisions_against_output(time, strobe, output, ends, [0, 1, 0], 1.8, range(0, 3), 5e-3)

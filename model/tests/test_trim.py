import numpy as np
import pytest

from mastif_model.accuracy import FIXED_READOUT, Readout, choose_readout, reading
from mastif_model.batch import run_conversions
from mastif_model.trim import (changed_code_count, choose_code, choose_offset, part_states, pick_rates,
                               right_codes, target_count, temperature_error_cost, trim_counts)
from readout_line import equations_front_end

NOMINAL, _, _ = equations_front_end()
# reads 30 C at exactly 2048 counts
LINE = Readout(0.5, (640.0,))
# the nominal part's own cubic, on which it keeps code 8
NOMINAL_READOUT = choose_readout(NOMINAL)


def test_target_count():
    assert target_count(LINE) == pytest.approx(2048.0)
    assert target_count(FIXED_READOUT) == FIXED_READOUT.mu0 * 4096
    # one count above 2048 is 30.15625 C on the line
    assert target_count(LINE._replace(trim_reading_c=30.15625)) == pytest.approx(2049.0)
    cubic = Readout(0.5, (600.0, 100.0, -1000.0), 29.0)
    assert reading(target_count(cubic) / 4096, cubic) == pytest.approx(29.0)
    assert target_count(cubic) == pytest.approx(2048 - 4096 / 600, abs=0.01)
    for readout in (Readout(0.5, (-640.0,)), Readout(0.5, (640.0,), np.nan), Readout(0.5, ()),
                    Readout(0.5, (640.0,), 500.0)):
        with pytest.raises(ValueError):
            target_count(readout)


def counts_with(values, conversions=4):
    counts = np.full((16, conversions), 2100, dtype=int)
    for code, value in values.items():
        counts[code] = value
    return counts


@pytest.mark.parametrize("near, far", [(3, 11), (11, 3)])
def test_nearest_mean_count_in_either_order(near, far):
    counts = counts_with({near: [2047, 2048, 2048, 2048], far: [2046, 2047, 2047, 2047]})
    code, means = choose_code(counts, LINE)
    assert code == near
    assert means[near] == pytest.approx(2047.75)


def test_tie_keeps_the_lower_code():
    counts = counts_with({9: [2049] * 4, 3: [2047] * 4})
    assert choose_code(counts, LINE)[0] == 3
    counts = counts_with({3: [2049] * 4, 9: [2047] * 4})
    assert choose_code(counts, LINE)[0] == 3


def test_garbled_counts_fail():
    good = counts_with({})
    for counts in (good[:15], good.astype(float), good[:, :0], -good, good + 4096, good[0]):
        with pytest.raises(ValueError):
            choose_code(counts, LINE)


@pytest.mark.parametrize("counts, offset_c", [([2049, 2049, 2049, 2049], -0.16),
                                              ([2047, 2048, 2048, 2046], 0.12),
                                              ([2048], 0.0)])
def test_offset_from_the_mean_count(counts, offset_c):
    # a count is 0.15625 C on the line, so 2049 reads 30.156 C and 2047.25 reads 29.883 C
    assert choose_offset(np.array(counts), LINE) == offset_c


def test_garbled_offset_counts_fail():
    for counts in (np.array([]), np.array([2048.0]), np.array([[2048, 2048]]), np.array([0, 2048]),
                   np.array([4096])):
        with pytest.raises(ValueError):
            choose_offset(counts, LINE)


def test_noiseless_trim_reads_the_trim_reading():
    vbe, dvbe = part_states(NOMINAL, 30.0, [0.0, 0.0005])
    by_count, by_exact, counts, exact = right_codes(vbe, dvbe, NOMINAL_READOUT)
    # a higher code raises VBE and lowers the count
    assert np.all(np.diff(counts[0]) <= 0) and np.all(np.diff(exact[0]) < 0)
    target = target_count(NOMINAL_READOUT)
    assert by_exact[0] == 8
    assert abs(counts[0, by_count[0]] - target) <= 1
    assert abs(exact[0, by_exact[0]] - target) < np.max(-np.diff(exact[0]))
    # 0.5 mV more VBE reads lower, so the kept code is lower or the same
    assert by_exact[1] <= by_exact[0]


def test_pick_rates_without_noise_to_speak_of():
    offsets = np.linspace(-0.001, 0.001, 40, endpoint=False)
    vbe, dvbe = part_states(NOMINAL, 30.0, offsets)
    rates = pick_rates(vbe, dvbe, (1, 2), 1e-9, readout=NOMINAL_READOUT, reference_conversions=3)
    assert [rate["conversions"] for rate in rates] == [1, 2]
    assert all(rate["count"] == 1.0 and rate["mean"] == 1.0 for rate in rates)
    assert all(rate["extra_max"] >= rate["extra_p99"] >= 0 for rate in rates)


def test_pick_rates_garbled_fail():
    vbe, dvbe = part_states(NOMINAL, 30.0, [0.0])
    with pytest.raises(ValueError):
        pick_rates(vbe, dvbe, (1,), 0.0, readout=NOMINAL_READOUT)
    with pytest.raises(ValueError):
        pick_rates(vbe, dvbe, (1,), 1e-3, readout=NOMINAL_READOUT, window=9)
    with pytest.raises(ValueError):
        trim_counts(vbe[:, :, :11], dvbe[:, :, :11], 1)
    with pytest.raises(ValueError):
        part_states(NOMINAL, 30.0, [np.nan])


def test_code_change_mixes_the_two_codes():
    vbe, dvbe = part_states(NOMINAL, 30.0, [0.0], [4, 12])
    old, new = (int(run_conversions(vbe[0, [code]], dvbe[0, [code]])[0][0]) for code in (0, 1))
    assert old - new > 8
    assert changed_code_count(vbe[0, 0], dvbe[0, 0], vbe[0, 1], dvbe[0, 1], 4096) == old
    assert changed_code_count(vbe[0, 0], dvbe[0, 0], vbe[0, 1], dvbe[0, 1], 0) == new
    middle = changed_code_count(vbe[0, 0], dvbe[0, 0], vbe[0, 1], dvbe[0, 1], 2048)
    assert abs(middle - (old + new) / 2) <= 1.5
    with pytest.raises(ValueError):
        changed_code_count(vbe[0, 0], dvbe[0, 0], vbe[0, 1], dvbe[0, 1], 5000)
    with pytest.raises(ValueError):
        changed_code_count(vbe[0, 0][:6], dvbe[0, 0], vbe[0, 1], dvbe[0, 1], 10)


def test_warm_die_at_trim_reads_low_after():
    offsets = np.linspace(-0.001, 0.001, 8, endpoint=False)
    mean, largest, smallest = temperature_error_cost(NOMINAL, [0.5, -0.5], offsets, NOMINAL_READOUT)
    # the digital offset takes the whole error, to within its 0.01 C step and the slope of mu
    assert mean[0] == pytest.approx(-0.5, abs=0.02)
    assert mean[1] == pytest.approx(0.5, abs=0.02)
    assert smallest[0] < mean[0] < largest[0]
    with pytest.raises(ValueError):
        temperature_error_cost(NOMINAL, [8.0], offsets, NOMINAL_READOUT)
    with pytest.raises(ValueError):
        temperature_error_cost(NOMINAL, [], offsets, NOMINAL_READOUT)

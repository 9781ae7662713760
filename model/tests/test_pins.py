import numpy as np
import pytest

from mastif_model import edge_timing

VDD = 1.8
PERIOD = 1e-6
STEP = 0.5e-9
EDGE = 2e-9


def ramp(time, at, rising):
    """A logic wave that moves through a 2 ns ramp starting at `at`."""
    share = np.clip((time - at) / EDGE, 0, 1)
    return VDD * (share if rising else 1 - share)


def clock(time):
    phase = np.mod(time, PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return VDD * (rising - falling)


def pin(time, changes, start_high=False):
    """Low (or high) at first, then toggling at each time of changes."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for at in changes:
        wave = np.where(time >= at, ramp(time, at, not high), wave)
        high = not high
    return wave


TIME = np.arange(0, 8e-6, STEP)


def test_known_delays_window():
    # rises 60 ns after the rising clock edge at 3 us, falls 75 ns after the one at 5 us
    wave = pin(TIME, [3e-6 + 60e-9, 5e-6 + 75e-9])
    timing = edge_timing(TIME, clock(TIME), [wave], VDD)
    assert timing["rise"] == pytest.approx([60e-9], abs=0.05e-9)
    assert timing["fall"] == pytest.approx([75e-9], abs=0.05e-9)
    assert timing["setup"] == pytest.approx(PERIOD - 75e-9, abs=0.05e-9)
    assert timing["hold"] == pytest.approx(60e-9, abs=0.05e-9)


def test_edge_kinds_are_kept_apart():
    # a pin that changes 25 ns after the falling clock edge is 525 ns late on the rising one
    wave = pin(TIME, [3.5e-6 + 25e-9], start_high=True)
    after_fall = edge_timing(TIME, clock(TIME), [wave], VDD, clock_edge="fall")
    after_rise = edge_timing(TIME, clock(TIME), [wave], VDD, clock_edge="rise")
    assert after_fall["fall"] == pytest.approx([25e-9], abs=0.05e-9)
    assert after_fall["rise"].size == 0
    assert after_rise["fall"] == pytest.approx([525e-9], abs=0.05e-9)
    assert after_fall["hold"] == pytest.approx(525e-9, abs=0.05e-9)
    assert after_fall["setup"] == pytest.approx(475e-9, abs=0.05e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_bus_in_both_orders(order):
    waves = [pin(TIME, [2e-6 + 40e-9]), pin(TIME, [2e-6 + 90e-9])]
    timing = edge_timing(TIME, clock(TIME), [waves[i] for i in order], VDD)
    assert timing["rise"].min() == pytest.approx(40e-9, abs=0.05e-9)
    assert timing["rise"].max() == pytest.approx(90e-9, abs=0.05e-9)
    assert timing["hold"] == pytest.approx(40e-9, abs=0.05e-9)
    assert timing["setup"] == pytest.approx(PERIOD - 90e-9, abs=0.05e-9)


@pytest.mark.parametrize("changes", [[2e-6 + 30e-9, 4e-6 + 80e-9], [2e-6 + 80e-9, 4e-6 + 30e-9]])
def test_worst_of_one_pin_in_both_orders(changes):
    timing = edge_timing(TIME, clock(TIME), [pin(TIME, changes)], VDD)
    delays = np.concatenate([timing["rise"], timing["fall"]])
    assert sorted(delays) == pytest.approx([30e-9, 80e-9], abs=0.05e-9)
    assert timing["hold"] == pytest.approx(30e-9, abs=0.05e-9)
    assert timing["setup"] == pytest.approx(PERIOD - 80e-9, abs=0.05e-9)


def test_start_leaves_earlier_edges_out():
    wave = pin(TIME, [1e-6 + 10e-9, 3e-6 + 70e-9])
    timing = edge_timing(TIME, clock(TIME), [wave], VDD, start=2e-6)
    assert timing["rise"].size == 0
    assert timing["fall"] == pytest.approx([70e-9], abs=0.05e-9)


def garbled(case):
    time, clk, wave = TIME.copy(), clock(TIME), pin(TIME, [3e-6 + 60e-9])
    if case == "no pins":
        return time, clk, [], {}
    if case == "quiet pin":
        return time, clk, [np.zeros_like(time)], {}
    if case == "nan":
        wave[100] = np.nan
    if case == "short pin":
        wave = wave[:-1]
    if case == "time back":
        time[200], time[201] = time[201], time[200]
    if case == "no clock":
        clk = np.zeros_like(time)
    if case == "edge kind":
        return time, clk, [wave], dict(clock_edge="both")
    if case == "edge before clock":
        return time, np.where(time < 5e-6, 0.0, clk), [wave], {}
    return time, clk, [wave], {}


@pytest.mark.parametrize("case", ["no pins", "quiet pin", "nan", "short pin", "time back", "no clock",
                                  "edge kind", "edge before clock"])
def test_missing_or_garbled_input_fails(case):
    time, clk, waves, options = garbled(case)
    with pytest.raises(ValueError):
        edge_timing(time, clk, waves, VDD, **options)

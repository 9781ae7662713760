"""The conversion bench's pin figures, on waveforms with known edges."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from conversion import pin_figures  # noqa: E402

VDD = 1.8
PERIOD = 1e-6
TIME = np.arange(0, 6e-6, 0.5e-9)


def level(changes, start_high=False):
    """A pin that toggles through a 2 ns ramp at each time of changes."""
    wave = np.full_like(TIME, VDD if start_high else 0.0)
    high = start_high
    for at in changes:
        share = np.clip((TIME - at) / 2e-9, 0, 1)
        wave = np.where(TIME >= at, VDD * (1 - share if high else share), wave)
        high = not high
    return wave


def clock():
    phase = np.mod(TIME, PERIOD)
    return VDD * (np.clip(phase / 2e-9, 0, 1) - np.clip((phase - PERIOD / 2) / 2e-9, 0, 1))


def run(bs_changes=(1.5e-6 + 30e-9, 2.5e-6 + 20e-9)):
    # count loads 5 (bits 0 and 2) 70 ns after the rising edge at 4 us; ready pulses for a cycle
    counts = [np.zeros_like(TIME) for _ in range(13)]
    counts[0] = level([4e-6 + 70e-9])
    counts[2] = level([4e-6 + 60e-9])
    ready = level([4e-6 + 65e-9, 5e-6 + 65e-9])
    return pin_figures(TIME, clock(), level(list(bs_changes)), ready, counts, VDD, start=1e-6)


def test_known_pin_figures():
    figures = run()
    assert figures["bs_rise_delay_min_ns"] == pytest.approx(30, abs=0.05)
    assert figures["bs_fall_delay_max_ns"] == pytest.approx(20, abs=0.05)
    assert figures["bs_setup_ns"] == pytest.approx(470, abs=0.05)
    assert figures["bs_hold_ns"] == pytest.approx(520, abs=0.05)
    assert figures["count_rise_edges"] == 2
    assert figures["count_fall_edges"] == 0
    assert "count_fall_delay_min_ns" not in figures
    assert figures["count_rise_delay_min_ns"] == pytest.approx(60, abs=0.05)
    assert figures["count_rise_delay_max_ns"] == pytest.approx(70, abs=0.05)
    assert figures["ready_fall_delay_max_ns"] == pytest.approx(65, abs=0.05)
    assert figures["count_read"] == 5


@pytest.mark.parametrize("changes", [(1.5e-6 + 30e-9, 2.5e-6 + 80e-9), (1.5e-6 + 80e-9, 2.5e-6 + 30e-9)])
def test_bs_worst_in_both_orders(changes):
    figures = run(changes)
    delays = sorted([figures["bs_rise_delay_max_ns"], figures["bs_fall_delay_max_ns"]])
    assert delays == pytest.approx([30, 80], abs=0.05)
    assert figures["bs_setup_ns"] == pytest.approx(420, abs=0.05)


def test_a_quiet_pin_fails():
    with pytest.raises(ValueError):
        run(bs_changes=())

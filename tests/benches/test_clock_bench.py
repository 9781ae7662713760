"""The clock bench's clock, phase figures, tolerances and drift, on waveforms with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))

from clock import (figure_changes, held_charge, parse_points, phase_figures, phases_hold,  # noqa: E402
                   stop_drift, tag, within)
from integrator import Clock, balanced_bits, control_waves, integrator_deck  # noqa: E402

VDD = 1.8
TOLERANCES = dict(gain_dvbe_after_dvbe=0.002, gain_dvbe_after_vbe=0.0006, gain_vbe_after_dvbe=0.0006,
                  gain_vbe_after_vbe=0.0017, eps=0.0013)


def bits(cycles):
    return balanced_bits([0.68] * 12, [0.0415] * 12, cycles, 20261222)


def test_default_deck_keeps_the_1mhz_clock_and_timing():
    deck = integrator_deck("header", "netlist", bits(64), VDD, "data")
    assert "vclk clk_source 0 pulse(0 {vdd} 4.0u 2n 2n 498n 1u)" in deck
    assert "tran 2n 70.100u\n" in deck
    assert "* 1 MHz clock with real edges through a kit buffer" in deck
    # bs moves 10 ns after gck has fallen and the state 80 ns after it rose, from the first cycle
    assert "vbs bs_source 0 pwl(0.0n 0 7510.0n" in deck
    assert integrator_deck("header", "netlist", bits(64), VDD, "data", clock=Clock.at(1.0)) == deck


def test_clock_of_frequency_and_duty():
    clock = Clock.at(2.0, 0.4)
    assert clock.period_ns == pytest.approx(500.0)
    assert clock.high_ns == pytest.approx(198.0)
    assert clock.source(16) == "pulse(0 {vdd} 4.0u 2n 2n 198n 500n)"
    rises, falls = clock.edges(16)
    assert rises[:3] == pytest.approx([4000.0, 4500.0, 5000.0])
    assert falls[0] == pytest.approx(4200.0)
    waves, _ = control_waves(bits(16), VDD, clock)
    # the first integrating cycle starts at 5000 ns, so bs may first move at 5210 ns
    times = [time for time, _ in waves["bs"][1:]]
    assert min(times) >= 5210.0
    assert all((time - 5210.0) % 500.0 in (0.0, 1.0) for time in times)


@pytest.mark.parametrize("high, stop_end", [(True, 33500.0), (False, 13500.0)])
def test_stop_holds_the_level(high, stop_end):
    clock = Clock(stop_cycle=7, stop_ns=20000.0, stop_high=high)
    rises, falls = clock.edges(16)
    assert rises[9] == 13000.0 and rises[10] == 34000.0
    assert falls[9] == stop_end
    assert rises[11] - rises[10] == 1000.0
    assert clock.stop_us(16) == pytest.approx(4.0 + 18.0 + 20.0 + 0.1)


def test_clock_without_room_fails():
    for clock in (Clock.at(1.0, 0.05), Clock.at(10.0, 0.9), Clock(stop_cycle=20, stop_ns=1000.0)):
        with pytest.raises(ValueError):
            clock.edges(16)


def test_points_parse_and_garbled_points_fail():
    assert parse_points("1:0.4,0.25:0.5") == [(1.0, 0.4), (0.25, 0.5)]
    assert tag(0.25, 0.5) == "f250k_d50"
    assert tag(1.0, 0.4) == "f1000k_d40"
    assert tag(1.25, 0.499) == "f1250k_d49p9"
    for text in ("1-0.4", "1:0.4:2", "1:1.2", "abc:0.5", "100:0.5"):
        with pytest.raises(ValueError):
            parse_points(text)


def trapezoid(time, edges, rise=2e-9):
    """A wave that is high between each (start, end) with linear edges of rise seconds."""
    wave = np.zeros_like(time)
    for start, end in edges:
        wave = np.maximum(wave, np.clip(np.minimum((time - start) / rise, (end - time) / rise), 0, 1))
    return VDD * wave


def phase_waves(p1_edges, p2_edges, cycles=4):
    time = np.arange(0, cycles * 1000 + 200, 0.5) * 1e-9
    gck = trapezoid(time, [(n * 1e-6, n * 1e-6 + 0.5e-6) for n in range(cycles + 1)])
    p1 = trapezoid(time, [(n * 1e-6 + p1_edges[0], n * 1e-6 + p1_edges[1]) for n in range(cycles + 1)])
    p2 = trapezoid(time, [(n * 1e-6 + p2_edges[0], n * 1e-6 + p2_edges[1]) for n in range(cycles)])
    p1e = trapezoid(time, [(n * 1e-6 + p1_edges[0], n * 1e-6 + 0.502e-6) for n in range(cycles + 1)])
    p2e = trapezoid(time, [(n * 1e-6 + p2_edges[0], n * 1e-6 + 1.002e-6) for n in range(cycles)])
    return time, [gck, p1, p2, p1e, p2e, gck]


def test_phase_widths_and_gaps():
    time, waves = phase_waves((55e-9, 520e-9), (550e-9, 990e-9))
    figures = phase_figures(time, waves, VDD, 0.0, 3.5e-6)
    # widths at half the supply and gaps at a tenth of it, with edges of 2 ns inside each pulse
    assert figures["p1_width_ns"] == pytest.approx(463.0, abs=0.6)
    assert figures["p2_width_ns"] == pytest.approx(438.0, abs=0.6)
    assert figures["gap_p1_p2_ns"] == pytest.approx(30.4, abs=0.6)
    assert figures["gap_p2_p1_ns"] == pytest.approx(65.4, abs=0.6)
    assert figures["overlap_v"] < 0.01
    assert phases_hold(figures, VDD)


def test_overlapping_phases_fail():
    # p2 rises before p1 falls
    time, waves = phase_waves((55e-9, 560e-9), (540e-9, 990e-9))
    figures = phase_figures(time, waves, VDD, 0.0, 3.5e-6)
    assert figures["gap_p1_p2_ns"] < 0
    assert figures["overlap_v"] > 1.0
    assert not phases_hold(figures, VDD)


def test_missing_or_garbled_phases_fail():
    time, waves = phase_waves((55e-9, 520e-9), (550e-9, 990e-9))
    missing = list(waves)
    missing[2] = np.zeros_like(time)
    with pytest.raises(ValueError):
        phase_figures(time, missing, VDD, 0.0, 3.5e-6)
    garbled = list(waves)
    garbled[1] = garbled[1].copy()
    garbled[1][100] = np.nan
    with pytest.raises(ValueError):
        phase_figures(time, garbled, VDD, 0.0, 3.5e-6)
    with pytest.raises(ValueError):
        phase_figures(time, waves[:4], VDD, 0.0, 3.5e-6)


def test_worst_figure_in_either_order():
    reference = {name: 1.0 for name in TOLERANCES}
    reference["eps"] = 0.0
    first = dict(reference, gain_dvbe_after_vbe=1.0009, gain_vbe_after_vbe=1.0010)
    good, worst, share = within(figure_changes(first, reference), TOLERANCES)
    assert not good and worst == "gain_dvbe_after_vbe" and share == pytest.approx(1.5)
    second = dict(reference, gain_dvbe_after_vbe=1.0003, gain_vbe_after_vbe=0.9980)
    good, worst, share = within(figure_changes(second, reference), TOLERANCES)
    assert not good and worst == "gain_vbe_after_vbe" and share == pytest.approx(2.0 / 1.7)
    good, _, _ = within(figure_changes(dict(reference, eps=-0.001), reference), TOLERANCES)
    assert good


def test_missing_or_garbled_figures_fail():
    reference = {name: 1.0 for name in TOLERANCES}
    with pytest.raises(ValueError):
        figure_changes({name: 1.0 for name in list(TOLERANCES)[:-1]}, reference)
    with pytest.raises(ValueError):
        figure_changes(dict(reference, eps=np.nan), reference)


def test_drift_known_slope_and_sign():
    time = np.arange(0, 30e-6, 5e-9)
    held = 0.1 - 3e-6 * time * 1e6 + np.where(time < 1e-6, 0.05, 0.0)
    # the first microsecond of settling is left out
    assert stop_drift(time, held, 0.0, 20e-6, settle=2e-6) == pytest.approx(-3e-6, rel=1e-6)
    assert stop_drift(time, -held, 0.0, 20e-6) == pytest.approx(3e-6, rel=1e-6)


def test_held_charge_takes_the_plates_out():
    assert held_charge(0.2, 0.9, 0.95) == pytest.approx(0.15)
    assert held_charge(-0.1, 0.95, 0.9) == pytest.approx(-0.05)


def test_drift_without_points_or_garbled_fails():
    time = np.arange(0, 30e-6, 5e-9)
    with pytest.raises(ValueError):
        stop_drift(time, np.ones_like(time), 40e-6, 60e-6)
    held = np.ones_like(time)
    held[2000] = np.inf
    with pytest.raises(ValueError):
        stop_drift(time, held, 0.0, 20e-6)
    with pytest.raises(ValueError):
        stop_drift(time, held[:-1], 0.0, 20e-6)

#!/usr/bin/env python3
"""Clock range of one corner: the phases and the integrator's figures at other clocks than 1 MHz."""

import argparse
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "..", "model"), os.path.join(HERE, "..", "tools"), HERE]

from frontend_op import frontend_states  # noqa: E402
from integrator import EDGE_NS, PHASES, RESET_CYCLES, Clock, integrator_figures  # noqa: E402
from mastif_model.accuracy import FIXED_READOUT  # noqa: E402
from mastif_model.batch import CYCLES as CONVERSION_CYCLES  # noqa: E402
from mastif_model.loop import TRANSFER_DVBE, TRANSFER_VBE  # noqa: E402
from mastif_model.sensitivity import FIGURES, figure_tolerances, reading_shift  # noqa: E402
from readout_line import equations_front_end  # noqa: E402

CYCLES = 16
READING_SHIFT_C = 0.1
# a phase counts as closed above this share of the supply, as open below it
OPEN_SHARE = 0.1
# overlap of a phase 1 and a phase 2 signal above this share of the supply fails
OVERLAP_SHARE = 0.1
REFERENCE = (1.0, 0.5)


def parse_points(text):
    """'1:0.4,2:0.5' as [(1.0, 0.4), (2.0, 0.5)], frequency in MHz and duty cycle."""
    points = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 2:
            raise ValueError(f"clock point {item!r} is not FREQUENCY_MHZ:DUTY")
        frequency, duty = float(parts[0]), float(parts[1])
        if not (np.isfinite(frequency) and 0.01 <= frequency <= 20 and 0.05 < duty < 0.95):
            raise ValueError(f"clock point {item!r} is out of range")
        points.append((frequency, duty))
    return points


def tag(frequency_mhz, duty):
    return f"f{frequency_mhz * 1000:g}k_d{round(duty * 100, 3):g}".replace(".", "p")


def pulses(time, wave, vdd):
    """(start, end) of each interval where the wave is above half the supply."""
    high = np.asarray(wave) > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falling = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if high[0]:
        falling = falling[falling > 0]
    intervals = []
    for start in rising:
        later = falling[falling > start]
        if later.size:
            intervals.append((time[start], time[later[0]]))
    return intervals


def crossing(time, wave, level, rising, after, before):
    """First time in (after, before) where the wave crosses level upwards (rising) or downwards."""
    wave = np.asarray(wave)
    inside = np.flatnonzero((time > after) & (time < before))
    for index in inside[1:]:
        if rising and wave[index - 1] < level <= wave[index]:
            return time[index]
        if not rising and wave[index - 1] > level >= wave[index]:
            return time[index]
    return None


def phase_figures(time, waves, vdd, start, end):
    """Widths, gaps and overlap of the phases between start and end (s).

    waves holds gck, p1, p2, p1e, p2e and strobe. Every gck cycle in the window must hold one p1
    and one p2 pulse. The gaps run from one phase falling below OPEN_SHARE of the supply to the
    other rising above it, and the overlap is the highest level that a phase 1 and a phase 2
    signal reach together.
    """
    time = np.asarray(time, dtype=float)
    if len(waves) != 1 + len(PHASES) or any(np.shape(wave) != time.shape for wave in waves):
        raise ValueError("phases need gck, p1, p2, p1e, p2e and strobe on the time base")
    if not all(np.all(np.isfinite(wave)) for wave in [time, *waves]):
        raise ValueError("phase waveforms hold a value that is not finite")
    gck, p1, p2, p1e, p2e, _ = (np.asarray(wave, dtype=float) for wave in waves)
    window = (time >= start) & (time <= end)
    rises = [rise for rise, _ in pulses(time, gck, vdd) if start <= rise < end]
    if len(rises) < 2:
        raise ValueError("fewer than two clock cycles in the window")
    low = OPEN_SHARE * vdd
    widths = {"p1": [], "p2": []}
    gaps_12, gaps_21 = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        p1_pulses = [pulse for pulse in pulses(time, p1, vdd) if first <= pulse[0] < second]
        p2_pulses = [pulse for pulse in pulses(time, p2, vdd) if first <= pulse[0] < second]
        if len(p1_pulses) != 1 or len(p2_pulses) != 1:
            raise ValueError(f"{len(p1_pulses)} p1 and {len(p2_pulses)} p2 pulses in the cycle at "
                             f"{first * 1e6:.3f} us")
        widths["p1"].append(p1_pulses[0][1] - p1_pulses[0][0])
        widths["p2"].append(p2_pulses[0][1] - p2_pulses[0][0])
        following = second + (second - first)
        p1_open = crossing(time, p1, low, False, p1_pulses[0][0], following)
        p2_closed = crossing(time, p2, low, True, p1_pulses[0][0], p2_pulses[0][1])
        p2_open = crossing(time, p2, low, False, p2_pulses[0][0], following)
        p1_closed = crossing(time, p1, low, True, p2_pulses[0][0], following)
        if None in (p1_open, p2_closed, p2_open):
            raise ValueError(f"a phase edge is missing in the cycle at {first * 1e6:.3f} us")
        gaps_12.append(p2_closed - p1_open)
        if p1_closed is not None:
            gaps_21.append(p1_closed - p2_open)
    if not gaps_21:
        raise ValueError("no p1 edge after a p2 pulse in the window")
    overlap = max(np.max(np.minimum(one, two)[window]) for one in (p1, p1e) for two in (p2, p2e))
    return dict(p1_width_ns=1e9 * min(widths["p1"]), p2_width_ns=1e9 * min(widths["p2"]),
                gap_p1_p2_ns=1e9 * min(gaps_12), gap_p2_p1_ns=1e9 * min(gaps_21),
                overlap_v=float(overlap))


def phases_hold(figures, vdd):
    """The phases keep their non-overlap: both gaps positive and no overlap above the share."""
    return (figures["gap_p1_p2_ns"] > 0 and figures["gap_p2_p1_ns"] > 0
            and figures["overlap_v"] < OVERLAP_SHARE * vdd)


def figure_changes(figures, reference):
    """Each gain and eps less its value at the reference clock."""
    missing = [name for name in FIGURES if name not in figures or name not in reference]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    changes = {name: figures[name] - reference[name] for name in FIGURES}
    if not all(np.isfinite(value) for value in changes.values()):
        raise ValueError("figures must be finite")
    return changes


def within(changes, tolerances):
    """Every figure within its tolerance, and the worst figure's share of its tolerance."""
    shares = {name: abs(changes[name]) / tolerances[name] for name in FIGURES}
    worst = max(shares, key=shares.get)
    return all(share <= 1 for share in shares.values()), worst, shares[worst]


def output_step(vbe, dvbe):
    """Output change that moves the count by one: 4 dVBE + VBE/4 at the mean of the states."""
    return TRANSFER_DVBE * float(np.mean(dvbe)) + TRANSFER_VBE * float(np.mean(vbe))


def held_charge(output, plate_p, plate_n):
    """The output that Cint's charge would give with both plates at the summing nodes (V): the
    output less the difference of its switch-side plates, which is what p1 leaves floating."""
    return np.asarray(output, dtype=float) - (np.asarray(plate_n, dtype=float) - np.asarray(plate_p, dtype=float))


def stop_drift(time, held, start, end, settle=2e-6):
    """Slope (V/us) of the held output through a stop from start to end (s), leaving out the first
    settle seconds, by a straight-line fit."""
    time = np.asarray(time, dtype=float)
    held = np.asarray(held, dtype=float)
    if time.shape != held.shape or time.ndim != 1:
        raise ValueError("time and held output must be rows of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(held))):
        raise ValueError("the waveforms hold a value that is not finite")
    inside = (time >= start + settle) & (time <= end)
    if np.count_nonzero(inside) < 10 or time[inside][-1] - time[inside][0] < 0.5 * (end - start - settle):
        raise ValueError("too few points inside the stop")
    slope, _ = np.polyfit(time[inside] * 1e6, held[inside], 1)
    return float(slope)


def run_point(header, netlist, work, vdd, vbe, dvbe, clock, name, max_step_ns, plates=False):
    figures, summary = integrator_figures(header, netlist, work, vdd, vbe, dvbe, cycles=CYCLES,
                                          name=name, max_step_ns=max_step_ns, clock=clock,
                                          phases=True, plates=plates)
    time, waves = summary["phases"]
    rises, _ = clock.edges(CYCLES)
    phases = phase_figures(time, waves, vdd, rises[RESET_CYCLES] * 1e-9, time[-1])
    return figures, phases, summary


def print_point(name, figures, phases, summary):
    for figure in FIGURES[:-1]:
        print(f"{figure}_{name} = {figures[figure]:.6f}")
    print(f"eps_{name}_per_v = {figures['eps']:.6f}")
    print(f"fit_residual_{name}_uv = {summary['residual'] * 1e6:.2f}")
    for figure, value in phases.items():
        base, unit = figure.rsplit("_", 1)
        print(f"{base}_{name}_{unit} = {value:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", default="", help="clocks as FREQUENCY_MHZ:DUTY,...")
    parser.add_argument("--stop", choices=("high", "low"), action="append",
                        help="stop the 1 MHz clock in one cycle, high or low (may be given twice)")
    parser.add_argument("--stop-us", type=float, default=20.0)
    parser.add_argument("--max-step-ns", type=float, help="bound of the time step (default 2 ns)")
    arguments = parser.parse_args()
    points = parse_points(arguments.points) if arguments.points else []
    if not points and not arguments.stop:
        raise ValueError("give clock points, a stop, or both")

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    nominal, _, _ = equations_front_end()
    tolerances = figure_tolerances(nominal, READING_SHIFT_C)
    for figure, value in tolerances.items():
        print(f"tolerance_{figure} = {value:.6f}")

    vbe, dvbe = frontend_states(header, netlist, work)
    step = output_step(vbe, dvbe)
    reference_clock = Clock.at(*REFERENCE)
    if points:
        reference_name = tag(*REFERENCE)
        reference, phases, summary = run_point(header, netlist, work, vdd, vbe, dvbe, reference_clock,
                                               reference_name, arguments.max_step_ns)
        print_point(reference_name, reference, phases, summary)
        print(f"phases_hold_{reference_name} = {int(phases_hold(phases, vdd))}")

    for frequency, duty in points:
        name = tag(frequency, duty)
        figures, phases, summary = run_point(header, netlist, work, vdd, vbe, dvbe,
                                             Clock.at(frequency, duty), name, arguments.max_step_ns)
        print_point(name, figures, phases, summary)
        changes = figure_changes(figures, reference)
        good, worst, share = within(changes, tolerances)
        shift = np.max(np.abs(reading_shift(nominal, changes)))
        print(f"worst_share_{name} = {share:.3f}")
        print(f"worst figure at {name}: {worst}")
        print(f"reading_shift_{name}_c = {shift:.4f}")
        print(f"phases_hold_{name} = {int(phases_hold(phases, vdd))}")
        print(f"figures_hold_{name} = {int(good)}")

    if arguments.stop:
        allowed_v = READING_SHIFT_C * CONVERSION_CYCLES * step / FIXED_READOUT.slope_c
        print(f"allowed_output_change_v = {allowed_v:.4f}")
    for level in arguments.stop or []:
        # the stop lies in the middle of the run, in the phase that the clock's level selects
        stop_cycle = CYCLES // 2 - 1
        clock = reference_clock._replace(stop_cycle=stop_cycle, stop_ns=arguments.stop_us * 1000,
                                         stop_high=level == "high")
        name = f"stop_{level}"
        _, _, summary = run_point(header, netlist, work, vdd, vbe, dvbe, clock, name,
                                  arguments.max_step_ns, plates=True)
        rises, falls = clock.edges(CYCLES)
        cycle = RESET_CYCLES + stop_cycle
        start = (falls[cycle] - arguments.stop_us * 1000 if level == "high" else falls[cycle] + EDGE_NS)
        end = start + arguments.stop_us * 1000
        time, (output, plate_p, plate_n) = summary["plates"]
        rate = stop_drift(time, held_charge(output, plate_p, plate_n), start * 1e-9, end * 1e-9)
        print(f"drift_{name}_uv_per_us = {rate * 1e6:.4f}")
        limit = allowed_v / abs(rate) if rate else float("inf")
        print(f"longest_{name}_us = {limit:.1f}")

if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"clock: {error}", file=sys.stderr)
        sys.exit(1)

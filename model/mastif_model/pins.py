"""Output pin timing against the clock pin, from sampled waveforms."""

import numpy as np


def crossings(time, wave, level):
    """Interpolated times at which wave crosses level, and +1 for a rising or -1 for a falling one."""
    above = wave > level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def edge_timing(time, clock, pins, vdd, clock_edge="rise", start=0.0):
    """Delays of the pins' edges after the clock and the window that a flip-flop on clk sees.

    pins is a list of waveforms read as one group (a bus, or one pin). Every pin edge after start
    is timed at half vdd from the last clock edge of kind clock_edge before it. Setup is the least
    time from a pin edge to the next rising clock edge, and hold the least time from a rising clock
    edge to the next pin edge. Returns delays (s) of the rising and of the falling pin edges, setup
    and hold (s), and raises ValueError when no pin of the group changes after start.
    """
    if clock_edge not in ("rise", "fall"):
        raise ValueError(f"clock edge {clock_edge!r}: expected rise or fall")
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(clock, dtype=float)] + [np.asarray(pin, dtype=float) for pin in pins]
    if not pins:
        raise ValueError("no pin waveform")
    if time.ndim != 1 or time.size < 3 or any(wave.shape != time.shape for wave in waves):
        raise ValueError("waveforms must be of one length, at least three samples")
    if not all(np.all(np.isfinite(wave)) for wave in waves + [time]) or not np.isfinite(vdd) or vdd <= 0:
        raise ValueError("waveforms or vdd hold a value that is not finite or not positive")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")

    level = vdd / 2
    clock_times, clock_directions = crossings(time, waves[0], level)
    rises = clock_times[clock_directions > 0]
    references = rises if clock_edge == "rise" else clock_times[clock_directions < 0]
    if rises.size < 2:
        raise ValueError("fewer than two rising clock edges")

    delays = {1: [], -1: []}
    setups, holds = [], []
    for wave in waves[1:]:
        edge_times, directions = crossings(time, wave, level)
        for edge, direction in zip(edge_times, directions):
            if edge < start:
                continue
            before = references[references <= edge]
            earlier_rises = rises[rises <= edge]
            if before.size == 0 or earlier_rises.size == 0:
                raise ValueError(f"a pin edge at {edge:.9e} s comes before the first clock edge")
            delays[direction].append(edge - before[-1])
            holds.append(edge - earlier_rises[-1])
            later_rises = rises[rises > edge]
            if later_rises.size:
                setups.append(later_rises[0] - edge)
    if not holds:
        raise ValueError("no pin of the group changes after the start")
    if not setups:
        raise ValueError("no rising clock edge after a pin edge")
    return dict(rise=np.array(delays[1]), fall=np.array(delays[-1]), setup=min(setups), hold=min(holds))

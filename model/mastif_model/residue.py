"""Residue-corrected bitstream density from a short transistor-level run."""

import numpy as np


def residue_corrected_mu(bits, start, end, step):
    """mu = N1/N + (V_N - V_0) / (N V_step).

    bits are the N bitstream bits, start and end the integrator output before the first and after
    the last integrating cycle, and step the output change that VBE + 16 dVBE would give, all in
    the same unit and sign convention (a dVBE cycle raises the output).
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if not (np.isfinite(start) and np.isfinite(end) and np.isfinite(step)) or step <= 0:
        raise ValueError(f"start, end and step must be finite, step positive (step={step})")
    count = bits.size
    return bits.sum() / count + (end - start) / (count * step)


def read_cycles(time, gck, bs, int_rst, output, vdd, settle=3e-9, logic=(), edges=False):
    """Bits and end-of-cycle integrator outputs from sampled waveforms of a run.

    A cycle ends at each rising edge of gck, when the comparator is strobed. Its bit is bs and its
    kind (reset or integrating) is int_rst, both taken in the middle of the cycle's second half.
    The output is taken just before the edge. Returns (bits, outputs, resets) per cycle, and with
    more logic waveforms a fourth array of their levels at the same instants (cycle by signal).
    With edges, the times of the rising edges that end the cycles come last.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (gck, bs, int_rst, output, *logic)]
    if any(a.shape != time.shape for a in arrays) or time.size < 3:
        raise ValueError("waveforms must be of one length, at least three samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not all(np.all(np.isfinite(a)) for a in arrays + [time]):
        raise ValueError("waveforms hold a value that is not finite")
    gck, bs, int_rst, output = arrays[:4]
    extra = arrays[4:]
    high = gck > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falling = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if rising.size < 2 or falling.size < 1:
        raise ValueError("fewer than two clock cycles in the waveforms")
    bits, outputs, resets, levels, ends = [], [], [], [], []
    for index in rising:
        edge = time[index]
        before = falling[falling < index]
        if before.size == 0:
            continue
        low_start = time[before[-1]]
        middle = low_start + 0.5 * (edge - low_start)
        bits.append(int(np.interp(middle, time, bs) > vdd / 2))
        resets.append(int(np.interp(middle, time, int_rst) > vdd / 2))
        outputs.append(float(np.interp(edge - settle, time, output)))
        levels.append([int(np.interp(middle, time, wave) > vdd / 2) for wave in extra])
        ends.append(edge)
    result = [np.array(bits), np.array(outputs), np.array(resets)]
    if extra:
        result.append(np.array(levels))
    if edges:
        result.append(np.array(ends))
    return tuple(result)


def decisions_against_output(time, strobe, output, ends, bits, vdd, cycles, margin):
    """Comparator decisions that go against the sign of the output they were taken on.

    The bit of cycle i is decided at the first strobe after the edge that ends cycle i - 1, on the
    output held there; a positive output must give a VBE cycle (bit 1). Returns the number of
    decisions, of those against the sign, of those against it by more than margin (V), and the
    largest output (V) that was decided against its sign.
    """
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    output = np.asarray(output, dtype=float)
    if strobe.shape != time.shape or output.shape != time.shape:
        raise ValueError("waveforms must be of one length")
    high = strobe > vdd / 2
    rising = time[np.flatnonzero(~high[:-1] & high[1:]) + 1]
    count = against = wrong = 0
    worst = 0.0
    for cycle in cycles:
        if cycle < 1 or cycle >= len(bits):
            raise ValueError(f"cycle {cycle} has no decision in the run")
        later = rising[rising > ends[cycle - 1]]
        if later.size == 0 or later[0] > ends[cycle]:
            raise ValueError(f"no strobe between the edges around cycle {cycle}")
        held = float(np.interp(later[0], time, output))
        count += 1
        if int(held > 0) != int(bits[cycle]):
            against += 1
            worst = max(worst, abs(held))
            wrong += int(abs(held) > margin)
    return dict(count=count, against=against, wrong=wrong, worst=worst)


def dem_rule_violations(bits, resets, selects):
    """Cycles that break the DEM pointer rule, from the one-hot unit selects of every cycle.

    The pointer (0 to 5, and the role swap after each round) must step after a cycle that
    integrated dVBE and stay after a VBE cycle or a reset cycle. selects holds one row per cycle:
    sel0 to sel5, then swap. A row that is not one-hot counts as a violation.
    """
    selects = np.asarray(selects)
    if selects.ndim != 2 or selects.shape[1] != 7 or len(selects) != len(bits) != 0:
        raise ValueError("selects must have one row of sel0..sel5 and swap per cycle")
    violations = 0
    state = []
    for row in selects:
        hot = np.flatnonzero(row[:6])
        state.append(None if hot.size != 1 else 6 * int(row[6]) + int(hot[0]))
    for cycle in range(len(bits) - 1):
        now, following = state[cycle], state[cycle + 1]
        if now is None or following is None:
            violations += 1
            continue
        stepped = (now + 1) % 12
        expected = now if (resets[cycle] or bits[cycle]) else stepped
        violations += int(following != expected)
    return violations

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


def read_cycles(time, gck, bs, int_rst, output, vdd, settle=3e-9):
    """Bits and end-of-cycle integrator outputs from sampled waveforms of a run.

    A cycle ends at each rising edge of gck, when the comparator is strobed. Its bit is bs and its
    kind (reset or integrating) is int_rst, both taken in the middle of the cycle's second half.
    The output is taken just before the edge. Returns (bits, outputs, resets) per cycle.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (gck, bs, int_rst, output)]
    if any(a.shape != time.shape for a in arrays) or time.size < 3:
        raise ValueError("waveforms must be of one length, at least three samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not all(np.all(np.isfinite(a)) for a in arrays + [time]):
        raise ValueError("waveforms hold a value that is not finite")
    gck, bs, int_rst, output = arrays
    high = gck > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falling = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if rising.size < 2 or falling.size < 1:
        raise ValueError("fewer than two clock cycles in the waveforms")
    bits, outputs, resets = [], [], []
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
    return np.array(bits), np.array(outputs), np.array(resets)

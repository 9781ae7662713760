"""Many conversions at once, cycle by cycle, as numpy arrays."""

import numpy as np

from .loop import DEM_STATES, TRANSFER_DVBE, TRANSFER_VBE, VBE_UNITS

CYCLES = 4096
GAIN_NAMES = ("gain_dvbe_after_dvbe", "gain_dvbe_after_vbe", "gain_vbe_after_dvbe",
              "gain_vbe_after_vbe")
INTEGRATOR_NAMES = GAIN_NAMES + ("eps", "offset")
IDEAL_INTEGRATOR = dict(gain_dvbe_after_dvbe=1.0, gain_dvbe_after_vbe=1.0, gain_vbe_after_dvbe=1.0,
                        gain_vbe_after_vbe=1.0, eps=0.0, offset=0.0)


def check_integrator(integrator, count):
    """The six integrator figures as arrays of one value per loop. Raises on a missing one."""
    if set(integrator) != set(INTEGRATOR_NAMES):
        raise ValueError(f"integrator figures must be exactly {', '.join(INTEGRATOR_NAMES)}")
    figures = {}
    for name in INTEGRATOR_NAMES:
        value = np.asarray(integrator[name], dtype=float)
        if value.ndim > 1 or (value.ndim == 1 and value.size != count):
            raise ValueError(f"{name} needs one value or one per loop ({count})")
        value = np.broadcast_to(value, (count,))
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} holds a value that is not finite")
        figures[name] = value
    for name in GAIN_NAMES:
        if np.any(np.abs(figures[name] - 1.0) >= 0.5):
            raise ValueError(f"{name} is not near 1")
    if np.any(np.abs(figures["eps"]) >= 0.1):
        raise ValueError("eps is outside -0.1 to 0.1 per volt")
    return figures


def check_weights(weights, count):
    """Capacitor weights C_k / mean C as a (loops, 16) array, or None for sixteen equal units."""
    if weights is None:
        return None
    weights = np.asarray(weights, dtype=float)
    if weights.shape == (VBE_UNITS,):
        weights = np.broadcast_to(weights, (count, VBE_UNITS))
    if weights.shape != (count, VBE_UNITS):
        raise ValueError(f"weights need 16 values, or 16 for each of the {count} loops")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError("weights must be finite and positive")
    if np.any(np.abs(weights.mean(axis=1) - 1.0) > 1e-9):
        raise ValueError("weights must average to 1 (C_k over the mean of the sixteen)")
    return weights


def run_conversions(vbe, dvbe, cycles=CYCLES, integrator=None, weights=None, noise_rms=0.0,
                    generator=None, start_state=0, bits=False):
    """Runs one conversion in each of many loops. Returns the counts N1 and the final outputs.

    vbe and dvbe hold, for each loop, the twelve DEM states' values (V), as in LoopFigures. The
    loop is that of loop.run_loop: the comparator decides on the output held from the cycle
    before, the first cycle integrates dVBE, the pointer steps after dVBE cycles and the VBE unit
    after VBE cycles. A VBE cycle's step is scaled by the weight of its VBE unit, while a dVBE
    cycle takes all sixteen, whose mean weight is 1. With noise_rms above zero, a Gaussian error
    of that rms (V at the output, one value or one per loop) from generator is added in every
    cycle. With bits, the bitstreams (loops by cycles) come third.
    """
    vbe = np.asarray(vbe, dtype=float)
    dvbe = np.asarray(dvbe, dtype=float)
    if vbe.ndim != 2 or vbe.shape[1] != DEM_STATES or dvbe.shape != vbe.shape or vbe.shape[0] == 0:
        raise ValueError("vbe and dvbe need one row of twelve DEM states for each loop")
    if not (np.all(np.isfinite(vbe)) and np.all(np.isfinite(dvbe))):
        raise ValueError("vbe and dvbe must be finite")
    if np.any(vbe <= 0) or np.any(dvbe <= 0):
        raise ValueError("vbe and dvbe must be positive")
    if int(cycles) != cycles or cycles <= 0:
        raise ValueError("cycles must be a positive whole number")
    if not 0 <= start_state < DEM_STATES:
        raise ValueError(f"start_state {start_state} is outside 0 to 11")
    count = vbe.shape[0]
    figures = check_integrator(IDEAL_INTEGRATOR if integrator is None else integrator, count)
    weights = check_weights(weights, count)
    noise_rms = np.broadcast_to(np.asarray(noise_rms, dtype=float), (count,))
    if not np.all(np.isfinite(noise_rms)) or np.any(noise_rms < 0):
        raise ValueError("noise_rms must be finite and not negative")
    noisy = bool(np.any(noise_rms > 0))
    if noisy and generator is None:
        raise ValueError("noise needs a seeded numpy Generator")

    # step tables by loop, kind before and DEM state, with loop.py's order of operations
    gain_dvbe = np.stack([figures["gain_dvbe_after_dvbe"], figures["gain_dvbe_after_vbe"]], axis=1)
    gain_vbe = np.stack([figures["gain_vbe_after_dvbe"], figures["gain_vbe_after_vbe"]], axis=1)
    offset = figures["offset"]
    eps = figures["eps"]
    rise = offset[:, None, None] + gain_dvbe[:, :, None] * TRANSFER_DVBE * dvbe[:, None, :]
    rise = rise.ravel()
    fall = (gain_vbe[:, :, None] * TRANSFER_VBE * vbe[:, None, :]).ravel()
    rows = np.arange(count) * 2 * DEM_STATES
    weight_rows = np.arange(count) * VBE_UNITS
    weights = None if weights is None else weights.ravel()

    output = np.zeros(count)
    ones = np.zeros(count, dtype=np.int64)
    previous = np.zeros(count, dtype=np.int64)
    bit = np.zeros(count, dtype=bool)
    record = np.zeros((count, cycles), dtype=np.int8) if bits else None
    for cycle in range(cycles):
        if cycle:
            bit = output > 0
        if bits:
            record[:, cycle] = bit

        # pointer and VBE unit from the cycles of each kind so far
        state = (start_state + cycle - ones) % DEM_STATES
        key = rows + previous * DEM_STATES + state
        down = fall[key]
        if weights is not None:
            down = down * weights[weight_rows + (ones % VBE_UNITS)]
        step = np.where(bit, offset - down, rise[key])
        output = output + eps * output + step
        if noisy:
            output = output + noise_rms * generator.standard_normal(count)

        ones += bit
        previous = bit.astype(np.int64)
    if bits:
        return ones, output, record
    return ones, output


def corrected_mu(counts, outputs, vbe, dvbe, cycles=CYCLES):
    """Residue-corrected density N1/N + V_N / (N (4 dVBE + VBE/4)) of conversions from a reset.

    vbe and dvbe are each loop's twelve states, whose means set the step. The correction takes
    the quantization out of the count, so what is left is the loop's own error.
    """
    counts = np.asarray(counts, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    dvbe = np.asarray(dvbe, dtype=float)
    if counts.ndim != 1 or outputs.shape != counts.shape:
        raise ValueError("counts and outputs need one value for each loop")
    if vbe.shape != (counts.size, DEM_STATES) or dvbe.shape != vbe.shape:
        raise ValueError("vbe and dvbe need one row of twelve DEM states for each loop")
    if not all(np.all(np.isfinite(values)) for values in (outputs, vbe, dvbe)):
        raise ValueError("outputs, vbe and dvbe must be finite")
    if np.any(counts < 0) or np.any(counts > cycles):
        raise ValueError(f"counts must lie between 0 and {cycles}")
    step = TRANSFER_DVBE * dvbe.mean(axis=1) + TRANSFER_VBE * vbe.mean(axis=1)
    if np.any(step <= 0):
        raise ValueError("the step 4 dVBE + VBE/4 must be positive")
    return counts / cycles + outputs / (cycles * step)

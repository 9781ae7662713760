"""Production trim at 30 C: averaged counts at each code, the code kept, and what a tester costs."""

import numpy as np

from .accuracy import FIXED_READOUT, TRIM_TEMPERATURE_C, check_readout, digital_offset, error_curve
from .batch import CYCLES, corrected_mu, run_conversions
from .figures import TRIM_CODES
from .loop import DEM_STATES, VBE_UNITS

CHUNK = 100_000


def target_count(readout=FIXED_READOUT):
    """The count whose reading is the trim reading, as a fraction: mu0 4096 for a trim reading of
    30 C."""
    coefficients = check_readout(readout)
    if readout.trim_reading_c == TRIM_TEMPERATURE_C:
        return readout.mu0 * CYCLES
    # the root of P(mu) = trim reading nearest mu0
    roots = np.roots(np.r_[coefficients[::-1], TRIM_TEMPERATURE_C - readout.trim_reading_c])
    real = roots[np.abs(roots.imag) < 1e-12].real
    if real.size == 0:
        raise ValueError(f"read-out {readout} never reads {readout.trim_reading_c} C")
    mu = readout.mu0 + real[np.argmin(np.abs(real))]
    if not 0 < mu < 1:
        raise ValueError(f"read-out {readout} reads {readout.trim_reading_c} C outside 0 < mu < 1")
    return mu * CYCLES


def choose_code(counts, readout=FIXED_READOUT):
    """The code whose mean count is nearest the target count, and the mean counts.

    counts holds one row for each of the sixteen codes, each with the same number of
    conversions. Of two codes equally near, the lower one is kept.
    """
    counts = np.asarray(counts)
    if counts.ndim != 2 or counts.shape[0] != TRIM_CODES or counts.shape[1] == 0:
        raise ValueError("counts need one row of conversions for each of the sixteen codes")
    if not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("counts must be whole numbers")
    if np.any(counts < 0) or np.any(counts > CYCLES):
        raise ValueError(f"counts must lie between 0 and {CYCLES}")
    # sums against n times the target, so that equal distances compare exactly
    sums = counts.sum(axis=1)
    distance = np.abs(sums - counts.shape[1] * target_count(readout))
    return int(np.argmin(distance)), sums / counts.shape[1]


def choose_offset(counts, readout=FIXED_READOUT):
    """Digital offset (C) from the conversions at the kept code: the trim reading less the reading
    of their mean count, in steps of 0.01 C."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0 or not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("counts need a non-empty row of whole numbers")
    if np.any(counts <= 0) or np.any(counts >= CYCLES):
        raise ValueError(f"counts must lie between 0 and {CYCLES}, both left out")
    return digital_offset(counts.mean() / CYCLES, readout)


def part_states(front_end, temperature_c, vbe_offsets, codes=None):
    """vbe and dvbe (parts, codes, 12 states) of parts that differ from front_end by a VBE offset (V)."""
    offsets = np.asarray(vbe_offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("vbe_offsets need one finite value a part")
    codes = np.arange(TRIM_CODES) if codes is None else np.asarray(codes)
    vbe, dvbe = front_end.at(np.full(codes.size, float(temperature_c)), codes)
    vbe = vbe[None, :, :] + offsets[:, None, None]
    dvbe = np.broadcast_to(dvbe[None, :, :], vbe.shape)
    return vbe, dvbe


def trim_counts(vbe, dvbe, conversions, noise_rms=0.0, generator=None, exact=False):
    """Counts of `conversions` conversions at every code of every part: (parts, codes, conversions).

    vbe and dvbe are (parts, codes, 12 states). Each conversion starts from a reset, as the
    controller's do, and has its own noise. With exact, the residue-corrected counts
    (4096 mu, without quantization) come second.
    """
    vbe = np.asarray(vbe, dtype=float)
    dvbe = np.asarray(dvbe, dtype=float)
    if vbe.ndim != 3 or vbe.shape[2] != DEM_STATES or dvbe.shape != vbe.shape:
        raise ValueError("vbe and dvbe need the shape (parts, codes, 12 states)")
    if int(conversions) != conversions or conversions < 1:
        raise ValueError("conversions must be a whole number of at least one")
    shape = vbe.shape[:2] + (int(conversions),)
    vbe_rows = np.repeat(vbe.reshape(-1, DEM_STATES), conversions, axis=0)
    dvbe_rows = np.repeat(dvbe.reshape(-1, DEM_STATES), conversions, axis=0)
    counts = np.empty(vbe_rows.shape[0], dtype=np.int64)
    mu = np.empty(vbe_rows.shape[0])
    # in slices, because the loop's step tables take 24 values a conversion
    for start in range(0, vbe_rows.shape[0], CHUNK):
        rows = slice(start, start + CHUNK)
        counts[rows], outputs = run_conversions(vbe_rows[rows], dvbe_rows[rows], CYCLES, None, None,
                                                noise_rms, generator)
        if exact:
            mu[rows] = corrected_mu(counts[rows], outputs, vbe_rows[rows], dvbe_rows[rows], CYCLES)
    if not exact:
        return counts.reshape(shape)
    return counts.reshape(shape), (CYCLES * mu).reshape(shape)


def right_codes(vbe, dvbe, readout=FIXED_READOUT):
    """Codes that each part keeps without noise: from one conversion's count, and from the
    residue-corrected count, which leaves the quantization out."""
    counts, exact = trim_counts(vbe, dvbe, 1, exact=True)
    target = target_count(readout)
    by_count = np.array([choose_code(part, readout)[0] for part in counts])
    by_exact = np.argmin(np.abs(exact[:, :, 0] - target), axis=1)
    return by_count, by_exact, counts[:, :, 0], exact[:, :, 0]


def pick_rates(vbe, dvbe, conversions, noise_rms, seed=1, readout=FIXED_READOUT, window=2,
               reference_conversions=None):
    """How often a noisy trim keeps each part's right code, for each number of conversions a code.

    Only the codes within `window` of the noiseless ones are converted with noise. A code further
    off reads at least two counts away, which noise of a fraction of a count a conversion does
    not bridge, so it enters the choice with its noiseless count. Returns one dict per entry of
    conversions: the share of parts that keep the residue-corrected choice (exact), the one-
    conversion noiseless choice (count) and, with reference_conversions, the choice of that many
    noisy conversions, which stands for the part's long-run mean count (mean); and the largest,
    the 99th percentile and the mean of the extra distance of the kept code's residue-corrected
    count from the target (counts), against the residue-corrected choice.
    """
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise ValueError("noise_rms must be positive")
    by_count, by_exact, quiet, exact = right_codes(vbe, dvbe, readout)
    low = np.minimum(by_count, by_exact) - window
    high = np.maximum(by_count, by_exact) + window
    if np.any(low < 0) or np.any(high >= TRIM_CODES):
        raise ValueError("a part's noiseless code lies too near the end of the trim range")
    span = int(np.max(high - low)) + 1
    picks = np.minimum(low[:, None] + np.arange(span)[None, :], TRIM_CODES - 1)
    parts = np.arange(by_exact.size)[:, None]
    target = target_count(readout)
    generator = np.random.default_rng(seed)

    def kept_codes(count):
        noisy = trim_counts(vbe[parts, picks], dvbe[parts, picks], count, noise_rms, generator)
        kept = np.empty(by_exact.size, dtype=int)
        for part in range(by_exact.size):
            counts = np.repeat(quiet[part][:, None], count, axis=1)
            counts[picks[part]] = noisy[part]
            kept[part] = choose_code(counts, readout)[0]
        return kept

    by_mean = None if reference_conversions is None else kept_codes(reference_conversions)
    results = []
    for count in conversions:
        kept = kept_codes(count)
        every = np.arange(kept.size)
        extra = np.abs(exact[every, kept] - target) - np.abs(exact[every, by_exact] - target)
        result = dict(conversions=int(count), exact=float(np.mean(kept == by_exact)),
                      count=float(np.mean(kept == by_count)), extra_max=float(extra.max()),
                      extra_p99=float(np.quantile(extra, 0.99)), extra_mean=float(extra.mean()))
        if by_mean is not None:
            result["mean"] = float(np.mean(kept == by_mean))
        results.append(result)
    return results


def changed_code_count(vbe_old, dvbe_old, vbe_new, dvbe_new, change_cycle):
    """Count of one noiseless conversion whose code changes before cycle change_cycle (0 to 4096).

    Each pair holds the twelve DEM states of one code. The loop runs on through the change with
    its output, pointer and VBE unit, as the circuit does, since the controller never sees trim.
    """
    if int(change_cycle) != change_cycle or not 0 <= change_cycle <= CYCLES:
        raise ValueError(f"change_cycle must be a whole cycle from 0 to {CYCLES}")
    values = [np.asarray(value, dtype=float) for value in (vbe_old, dvbe_old, vbe_new, dvbe_new)]
    if any(value.shape != (DEM_STATES,) or not np.all(value > 0) for value in values):
        raise ValueError("each code needs twelve positive VBE and dVBE values")
    vbe_old, dvbe_old, vbe_new, dvbe_new = values
    output, ones, state, unit = 0.0, 0, 0, 0
    for cycle in range(CYCLES):
        vbe, dvbe = (vbe_old, dvbe_old) if cycle < change_cycle else (vbe_new, dvbe_new)
        if cycle > 0 and output > 0:
            output -= vbe[state] / 4
            ones += 1
            unit = (unit + 1) % VBE_UNITS
        else:
            output += 4 * dvbe[state]
            state = (state + 1) % DEM_STATES
    return ones


def shifted(front_end, vbe_offset):
    """The same front end with every VBE moved by vbe_offset (V)."""
    return type(front_end)(front_end.temperatures_c, front_end.vbe + vbe_offset, front_end.dvbe)


def temperature_error_cost(front_end, errors_c, vbe_offsets, readout=FIXED_READOUT,
                           temperatures_c=None):
    """Change of the error after trim (C) when the die sits errors_c away from 30 C during trim.

    Each part is trimmed without noise at 30 C + error, code and digital offset, by its
    residue-corrected readings and read over the temperatures, residue-corrected too, so that the
    quantization does not hide the change. Returns, for each error, the mean change over parts and temperatures against a trim
    at exactly 30 C, and the largest and smallest change of any part at any temperature.
    """
    errors = np.asarray(errors_c, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors_c must be a non-empty row of finite values")
    if np.any(np.abs(errors) > 5):
        raise ValueError("a tester error beyond 5 C is not a trim")
    temperatures = (np.linspace(-40.0, 100.0, 29) if temperatures_c is None
                    else np.asarray(temperatures_c, dtype=float))
    offsets = np.asarray(vbe_offsets, dtype=float)
    parts = [shifted(front_end, offset) for offset in offsets]

    def trimmed(error):
        vbe, dvbe = part_states(front_end, TRIM_TEMPERATURE_C + error, offsets)
        _, codes, _, exact = right_codes(vbe, dvbe, readout)
        digital = [digital_offset(exact[part, code] / CYCLES, readout)
                   for part, code in enumerate(codes)]
        return np.array([error_curve(part, int(code), readout=readout, temperatures_c=temperatures,
                                     residue=True, offset_c=offset)[1]
                         for part, code, offset in zip(parts, codes, digital)])

    exact = trimmed(0.0)
    mean, largest, smallest = [], [], []
    for error in errors:
        change = trimmed(error) - exact
        mean.append(float(change.mean()))
        largest.append(float(change.max()))
        smallest.append(float(change.min()))
    return np.array(mean), np.array(largest), np.array(smallest)

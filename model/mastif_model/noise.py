"""Resolution of one conversion, from the noise per cycle and the quantization."""

import numpy as np

from .accuracy import FIXED_READOUT, conversion_mu, reading, reading_slope
from .batch import CYCLES
from .figures import KELVIN, NOMINAL_CODE
from .loop import TRANSFER_DVBE, TRANSFER_VBE

BOLTZMANN = 1.380649e-23
SAMPLING_UNITS = 17
INTEGRATING_UNITS = 8
REPEATS = 200


def cycle_noise(vbe_rms, dvbe_rms, ota_rms, unit_capacitance, temperature_c,
                integrating_capacitance=None, ota_gain=None):
    """Differential output noise of one dVBE cycle and of one VBE cycle (V rms).

    vbe_rms and dvbe_rms are the noise of the emitter voltages as a capacitor samples them, and
    ota_rms the OTA's input-referred noise sampled once a cycle, all differential, as a .noise
    run gives them. The sources go to the output with the transfers of the two kinds of cycle
    (4 for dVBE, 1/4 for VBE), the OTA with its noise gain 1 + 17/8, since all seventeen units
    stay on the summing node. Each side's sampling units leave kT/C in each phase, and each side's
    Cint kT/C when its switch opens.
    """
    values = [vbe_rms, dvbe_rms, ota_rms, unit_capacitance]
    if not all(np.isfinite(value) and value >= 0 for value in values) or unit_capacitance <= 0:
        raise ValueError("noise figures must be finite and not negative, the capacitance positive")
    if not -60.0 <= temperature_c <= 150.0:
        raise ValueError(f"temperature {temperature_c} C is out of range")
    if integrating_capacitance is None:
        integrating_capacitance = INTEGRATING_UNITS * unit_capacitance
    if ota_gain is None:
        ota_gain = 1.0 + SAMPLING_UNITS * unit_capacitance / integrating_capacitance
    if not (integrating_capacitance > 0 and ota_gain >= 1):
        raise ValueError("the integrating capacitance must be positive and the OTA gain at least 1")

    thermal = BOLTZMANN * (temperature_c + KELVIN)
    integrating = 2 * thermal / integrating_capacitance

    def kind(source_rms, transfer, units):
        sampling = 2 * 2 * thermal * units * unit_capacitance / integrating_capacitance ** 2
        return float(np.sqrt((transfer * source_rms) ** 2 + (ota_gain * ota_rms) ** 2 + sampling
                             + integrating))

    return kind(dvbe_rms, TRANSFER_DVBE, 16), kind(vbe_rms, TRANSFER_VBE, 1)


def mean_cycle_noise(dvbe_cycle_rms, vbe_cycle_rms, mu):
    """One rms for every cycle, weighting the two kinds of cycle by how often they come."""
    if not 0 < mu < 1 or dvbe_cycle_rms < 0 or vbe_cycle_rms < 0:
        raise ValueError("mu must lie between 0 and 1 and the noise must not be negative")
    return float(np.sqrt((1 - mu) * dvbe_cycle_rms ** 2 + mu * vbe_cycle_rms ** 2))


def resolution(front_end, noise_rms, temperatures_c=(-40.0, 30.0, 100.0), code=NOMINAL_CODE,
               integrator=None, readout=FIXED_READOUT, repeats=REPEATS, seed=1):
    """rms reading error of one conversion about its mean, at each temperature, and the worst.

    Each temperature gets `repeats` conversions with Gaussian noise of noise_rms in every cycle
    (V at the output, one value or one per temperature). Their temperatures are spread evenly
    over one LSB of the reading around the given one (next to it at the ends of the range), and
    each reading is compared with its own temperature. Without the spread every noiseless repeat
    would give the same count, and the quantization would not show. Returns the rms at each
    temperature, the worst rms and its temperature (C).
    """
    temperatures = np.asarray(temperatures_c, dtype=float)
    known = front_end.temperatures_c
    if temperatures.ndim != 1 or temperatures.size == 0:
        raise ValueError("temperatures must be a non-empty row")
    if not np.all((temperatures >= known[0]) & (temperatures <= known[-1])):
        raise ValueError(f"temperatures must lie within {known[0]} to {known[-1]} C")
    noise = np.broadcast_to(np.asarray(noise_rms, dtype=float), temperatures.shape)
    if int(repeats) != repeats or repeats < 10:
        raise ValueError("repeats must be a whole number of at least 10")
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise ValueError("noise_rms must be finite and not negative")

    # one LSB around each temperature, moved inside the front end's range at its ends
    centres = conversion_mu(front_end, temperatures, code, integrator, residue=True)
    lsb_c = reading_slope(centres, readout) / CYCLES
    starts = np.clip(temperatures - lsb_c / 2, known[0], known[-1] - lsb_c)
    spread = (np.arange(repeats) + 0.5) / repeats
    points = (starts[:, None] + spread[None, :] * lsb_c[:, None]).ravel()
    generator = np.random.default_rng(seed)
    mu = conversion_mu(front_end, points, code, integrator, noise_rms=np.repeat(noise, repeats),
                       generator=generator)
    errors = (reading(mu, readout) - points).reshape(temperatures.size, repeats)
    rms = errors.std(axis=1)
    worst = int(np.argmax(rms))
    return dict(rms_c=rms, worst_c=float(rms[worst]),
                worst_temperature_c=float(temperatures[worst]))

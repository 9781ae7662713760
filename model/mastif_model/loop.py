"""The modulator loop cycle by cycle, with the DEM states and the integrator as the benches measure it."""

from dataclasses import dataclass

import numpy as np

DEM_STATES = 12
VBE_UNITS = 16
UNITS_DVBE = 16

# Differential output step per volt at the input, for sixteen units (dVBE) and one unit (VBE)
# against Cint = 8 units on each side: 2 x 16 / 8 and 2 x 1 / 8.
TRANSFER_DVBE = 4.0
TRANSFER_VBE = 0.25


def dem_sequence(bits, start_state=0):
    """DEM state (6 swap + pointer) and VBE unit of every integrating cycle.

    The pointer steps after a cycle that integrated dVBE and the swap bit toggles each time it
    wraps, so the state runs 0 to 11. The VBE unit is the ones counter's low four bits, which
    start at 0 with the conversion. bits[n] is the bit integrated in cycle n.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    if not 0 <= start_state < DEM_STATES:
        raise ValueError(f"start_state {start_state} is outside 0 to 11")
    states = np.zeros(bits.size, dtype=int)
    units = np.zeros(bits.size, dtype=int)
    state, unit = start_state, 0
    for cycle, bit in enumerate(bits):
        states[cycle], units[cycle] = state, unit
        if bit:
            unit = (unit + 1) % VBE_UNITS
        else:
            state = (state + 1) % DEM_STATES
    return states, units


@dataclass(frozen=True)
class LoopFigures:
    """Front-end and integrator figures of one corner and sample.

    vbe and dvbe hold the small emitter's VBE and the pair's dVBE in each of the twelve DEM states
    (V). The integrator's step for a dVBE cycle is gain x 4 dVBE and for a VBE cycle gain x VBE/4,
    at zero held output, with a gain for each kind of cycle after each kind (the buses keep what
    the cycle before left on them). eps is the step error per volt of held output and offset the
    step that does not depend on the bit (V at the output).
    """

    vbe: tuple
    dvbe: tuple
    gain_dvbe_after_dvbe: float = 1.0
    gain_dvbe_after_vbe: float = 1.0
    gain_vbe_after_dvbe: float = 1.0
    gain_vbe_after_vbe: float = 1.0
    eps: float = 0.0
    offset: float = 0.0

    def __post_init__(self):
        vbe, dvbe = np.asarray(self.vbe, dtype=float), np.asarray(self.dvbe, dtype=float)
        if vbe.shape != (DEM_STATES,) or dvbe.shape != (DEM_STATES,):
            raise ValueError("vbe and dvbe need one value for each of the twelve DEM states")
        if not (np.all(np.isfinite(vbe)) and np.all(np.isfinite(dvbe))):
            raise ValueError("vbe and dvbe must be finite")
        if np.any(vbe <= 0) or np.any(dvbe <= 0):
            raise ValueError("vbe and dvbe must be positive")
        for name in ("gain_dvbe_after_dvbe", "gain_dvbe_after_vbe", "gain_vbe_after_dvbe",
                     "gain_vbe_after_vbe"):
            value = getattr(self, name)
            if not (np.isfinite(value) and 0.5 < value < 1.5):
                raise ValueError(f"{name} = {value} is not near 1")
        if not (np.isfinite(self.eps) and abs(self.eps) < 0.1):
            raise ValueError(f"eps = {self.eps} is outside -0.1 to 0.1 per volt")
        if not np.isfinite(self.offset):
            raise ValueError("offset must be finite")

    def step(self, bit, previous_bit, state):
        """Output step of one cycle at zero held output."""
        if bit:
            gain = self.gain_vbe_after_vbe if previous_bit else self.gain_vbe_after_dvbe
            return self.offset - gain * TRANSFER_VBE * self.vbe[state]
        gain = self.gain_dvbe_after_vbe if previous_bit else self.gain_dvbe_after_dvbe
        return self.offset + gain * TRANSFER_DVBE * self.dvbe[state]


def run_loop(figures, cycles, start_state=0):
    """The loop from a reset: bits and the output after each cycle (outputs[0] is the reset level).

    The comparator decides on the output held from the cycle before, a positive output asking for
    a VBE cycle, and the first cycle integrates dVBE, as the controller forces. The reset cycle
    counts as a dVBE cycle for the buses, since bs is low in it.
    """
    if cycles <= 0:
        raise ValueError("cycles must be positive")
    bits = np.zeros(cycles, dtype=int)
    outputs = np.zeros(cycles + 1)
    state, unit, previous = start_state, 0, 0
    for cycle in range(cycles):
        bit = 0 if cycle == 0 else int(outputs[cycle] > 0)
        bits[cycle] = bit
        held = outputs[cycle]
        outputs[cycle + 1] = held + figures.eps * held + figures.step(bit, previous, state)
        if bit:
            unit = (unit + 1) % VBE_UNITS
        else:
            state = (state + 1) % DEM_STATES
        previous = bit
    return bits, outputs


def steps_of_run(bits, outputs):
    """Mean output step of the dVBE cycles and of the VBE cycles (the VBE one as a positive size)."""
    bits = np.asarray(bits)
    steps = np.diff(np.asarray(outputs, dtype=float))
    if steps.size != bits.size:
        raise ValueError("outputs must hold one more value than bits")
    if not (np.any(bits == 0) and np.any(bits == 1)):
        raise ValueError("the run has only one kind of cycle")
    return steps[bits == 0].mean(), -steps[bits == 1].mean()


def fit_integrator(bits, previous_bits, outputs, states, vbe, dvbe, vbe_weights=None, least=3):
    """Gains and eps of the integrator from a run with a known bit sequence.

    Each cycle's step is modelled as gain(kind, kind before) x ideal step of its DEM state at the
    operating point, plus eps x held output, and the five terms are fitted by least
    squares. A step that does not depend on the bit cannot be told apart from the gains, since
    every cycle is of one of the four kinds, so the gains take it in. outputs[0] is the output
    before the first cycle. vbe_weights, one a cycle, scale the ideal VBE steps by the weight of
    the capacitors that took them. Every kind needs least cycles. Returns the figures and the rms
    residual of the steps (V).
    """
    bits = np.asarray(bits)
    previous_bits = np.asarray(previous_bits)
    outputs = np.asarray(outputs, dtype=float)
    states = np.asarray(states)
    vbe, dvbe = np.asarray(vbe, dtype=float), np.asarray(dvbe, dtype=float)
    count = bits.size
    if previous_bits.size != count or states.size != count or outputs.size != count + 1:
        raise ValueError("bits, previous bits and states need one entry a cycle, outputs one more")
    if not np.all(np.isfinite(outputs)):
        raise ValueError("outputs hold a value that is not finite")
    if vbe_weights is None:
        vbe_weights = np.ones(count)
    vbe_weights = np.asarray(vbe_weights, dtype=float)
    if vbe_weights.shape != (count,) or not np.all(np.isfinite(vbe_weights)) or np.any(vbe_weights <= 0):
        raise ValueError("vbe_weights need one finite, positive value a cycle")
    kinds = [(0, 0), (0, 1), (1, 0), (1, 1)]
    columns = []
    for bit, previous in kinds:
        chosen = (bits == bit) & (previous_bits == previous)
        if np.count_nonzero(chosen) < max(least, 2):
            raise ValueError(f"fewer than {max(least, 2)} cycles of kind {bit} after {previous}")
        ideal = np.where(bit, -TRANSFER_VBE * vbe_weights * vbe[states], TRANSFER_DVBE * dvbe[states])
        columns.append(np.where(chosen, ideal, 0.0))
    held = outputs[:-1]
    if np.ptp(held) < 0.1:
        raise ValueError("the held outputs span less than 0.1 V, so eps cannot be told apart")
    columns.append(held)
    matrix = np.column_stack(columns)
    steps = np.diff(outputs)
    solution, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - steps) ** 2)))
    names = ["gain_dvbe_after_dvbe", "gain_dvbe_after_vbe", "gain_vbe_after_dvbe",
             "gain_vbe_after_vbe", "eps"]
    return dict(zip(names, (float(value) for value in solution))), residual

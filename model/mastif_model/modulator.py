"""First-order incremental modulator, cycle by cycle and by charge balance."""

from dataclasses import dataclass

import numpy as np

UNITS_DVBE = 16
UNITS_VBE = 1


@dataclass(frozen=True)
class BlockFigures:
    """Front-end and integrator figures of one corner, as the benches measure them.

    vbe and dvbe are the emitter voltages the capacitors sample (V). gain_dvbe and gain_vbe are the
    integrator's measured steps over their ideal values (4 dVBE and VBE/4 at the output), which
    take in capacitor ratio, switch charge and settling. leak is the share of the integrator state
    lost in each cycle through finite OTA gain, and offset the charge per cycle that does not
    depend on the bitstream, in volts at the input of a unit capacitor.
    """

    vbe: float
    dvbe: float
    gain_dvbe: float = 1.0
    gain_vbe: float = 1.0
    leak: float = 0.0
    offset: float = 0.0

    def __post_init__(self):
        for name in ("vbe", "dvbe", "gain_dvbe", "gain_vbe", "leak", "offset"):
            value = getattr(self, name)
            if not np.isfinite(value):
                raise ValueError(f"{name} is not a finite number: {value!r}")
        if self.vbe <= 0 or self.dvbe <= 0:
            raise ValueError(f"vbe and dvbe must be positive (vbe={self.vbe}, dvbe={self.dvbe})")
        if not (0.5 < self.gain_dvbe < 1.5 and 0.5 < self.gain_vbe < 1.5):
            raise ValueError(f"integrator gains {self.gain_dvbe}, {self.gain_vbe} are not near 1")
        if not 0 <= self.leak < 0.1:
            raise ValueError(f"leak {self.leak} is outside 0 to 0.1")


def charge_balance_mu(figures: BlockFigures) -> float:
    """mu = 16 dVBE / (VBE + 16 dVBE), with the integrator's gains and offset.

    N0 (16 g0 dVBE + q) = N1 (g1 VBE - q) over a long run, where q is the offset per cycle.
    """
    plus = UNITS_DVBE * figures.gain_dvbe * figures.dvbe + figures.offset
    minus = UNITS_VBE * figures.gain_vbe * figures.vbe - figures.offset
    return plus / (plus + minus)


def run_bitstream(figures: BlockFigures, cycles: int, state: float = 0.0):
    """Runs the loop for a number of cycles. Returns the bits and the final integrator state.

    The state is in volts at a unit capacitor's input, so a dVBE cycle adds 16 dVBE and a VBE cycle
    takes VBE away. The comparator sees the state after the previous cycle, and the first cycle
    integrates dVBE, as the controller forces.
    """
    if cycles <= 0:
        raise ValueError("cycles must be positive")
    bits = np.zeros(cycles, dtype=int)
    for cycle in range(cycles):
        bit = 0 if cycle == 0 else int(state > 0)
        bits[cycle] = bit
        state *= 1.0 - figures.leak
        if bit:
            state += figures.offset - UNITS_VBE * figures.gain_vbe * figures.vbe
        else:
            state += figures.offset + UNITS_DVBE * figures.gain_dvbe * figures.dvbe
    return bits, state

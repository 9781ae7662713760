#!/usr/bin/env python3
"""Integrator steps of one corner, driven by the real front end with the DEM rotations running."""

import os
import subprocess
import sys
from typing import NamedTuple, Optional

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)

from frontend_op import PDK_ROOT, ROOT, frontend_states, kit_resistor  # noqa: E402
from mastif_model.loop import TRANSFER_DVBE, TRANSFER_VBE, dem_sequence, fit_integrator  # noqa: E402
from mastif_model.residue import read_cycles  # noqa: E402
from mastif_model.spice import printed_values, read_wrdata, run_ngspice  # noqa: E402

STDCELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CYCLES = 64
RESET_CYCLES = 2
START_US = 4.0
SEED = 20261222
THRESHOLD_V = 0.2

# The controller's outputs move just after p1 rises, 55 ns after gck at typical, and bs just after
# p1 falls. The bench moves them 80 ns after gck rises and 10 ns after it falls, so that they never
# move while p2 is still closed.
STATE_DELAY_NS = 80
BIT_DELAY_NS = 510
EDGE_NS = 2


class Clock(NamedTuple):
    """The bench's clock: period and flat high time (ns), with 2 ns edges, and an optional stop.

    A stop holds gck high (stop_high) or low for stop_ns in the integrating cycle stop_cycle, after
    its rising or its falling edge. The controller's outputs follow the edges as they do at
    1 MHz: state 80 ns after gck rises, bs 10 ns after gck has fallen.
    """

    period_ns: float = 1000.0
    high_ns: float = 498.0
    stop_cycle: Optional[int] = None
    stop_ns: float = 0.0
    stop_high: bool = False
    start_us: float = START_US
    reset_cycles: int = RESET_CYCLES

    @classmethod
    def at(cls, frequency_mhz, duty=0.5, **stop):
        """The clock of a frequency and duty cycle, the duty taken at half the supply."""
        period = 1000.0 / frequency_mhz
        return cls(period, duty * period - EDGE_NS, **stop)

    def check(self, cycles):
        if not (np.isfinite(self.period_ns) and np.isfinite(self.high_ns)):
            raise ValueError("the clock's period and high time must be finite")
        if self.high_ns < STATE_DELAY_NS or self.period_ns - self.high_ns - 2 * EDGE_NS < 20:
            raise ValueError(f"high time {self.high_ns} ns in a period of {self.period_ns} ns leaves the "
                             "bench's controller outputs no room")
        if self.stop_cycle is not None and not (0 <= self.stop_cycle < cycles and self.stop_ns > 0):
            raise ValueError("a stop needs an integrating cycle of the run and a positive length")

    def edges(self, cycles):
        """Rising and falling edge starts (ns) of the reset and integrating cycles."""
        self.check(cycles)
        rises, falls = [], []
        time = self.start_us * 1000
        for cycle in range(self.reset_cycles + cycles):
            stop = self.stop_ns if cycle - self.reset_cycles == self.stop_cycle else 0.0
            rises.append(time)
            falls.append(time + EDGE_NS + self.high_ns + (stop if self.stop_high else 0.0))
            time += self.period_ns + stop
        return rises, falls

    def source(self, cycles):
        """The clock source: a pulse, or a PWL source through the stop."""
        if self.stop_cycle is None:
            period = "1u" if self.period_ns == 1000 else f"{self.period_ns:g}n"
            return f"pulse(0 {{vdd}} {self.start_us}u {EDGE_NS}n {EDGE_NS}n {self.high_ns:g}n {period})"
        rises, falls = self.edges(cycles)
        # the source runs on one period past the last cycle, so the run ends in a whole cycle
        rises.append(rises[-1] + self.period_ns + (self.stop_ns if self.stop_cycle == cycles - 1 else 0))
        falls.append(rises[-1] + EDGE_NS + self.high_ns)
        points = [(0, 0)]
        for rise, fall in zip(rises, falls):
            points += [(rise, 0), (rise + EDGE_NS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_NS, 0)]
        return pwl(points)

    def stop_us(self, cycles):
        """End of the run: 0.1 us after the rising edge that ends the last cycle."""
        rises, _ = self.edges(cycles)
        last = rises[-1] + self.period_ns + (self.stop_ns if self.stop_cycle == cycles - 1 else 0)
        return last / 1000 + 0.1


def bit_sequence(vbe, dvbe, cycles=CYCLES, seed=SEED):
    """Bits that walk the output over about +-0.3 V with every kind of cycle after every kind.

    A loop with a random threshold in +-THRESHOLD_V picks each bit from the ideal steps, so the
    held outputs spread and eps can be told apart from the gains. The first bit is 0, as in a
    conversion.
    """
    generator = np.random.default_rng(seed)
    bits = np.zeros(cycles, dtype=int)
    state, unit, output = 0, 0, 0.0
    for cycle in range(cycles):
        if cycle:
            bits[cycle] = int(output > generator.uniform(-THRESHOLD_V, THRESHOLD_V))
        if bits[cycle]:
            output -= TRANSFER_VBE * vbe[state]
            unit = (unit + 1) % 16
        else:
            output += TRANSFER_DVBE * dvbe[state]
            state = (state + 1) % 12
    return bits


def balanced_bits(vbe, dvbe, cycles, seed, least=3, tries=100):
    """The bit sequence of the first seed from seed on that has every kind of cycle after every
    kind at least least times, so that the fit can tell the four gains apart."""
    for attempt in range(tries):
        bits = bit_sequence(vbe, dvbe, cycles, seed + attempt)
        previous = np.concatenate(([0], bits[:-1]))
        if all(np.count_nonzero((bits == bit) & (previous == before)) >= least
               for bit in (0, 1) for before in (0, 1)):
            return bits
    raise ValueError(f"no seed from {seed} to {seed + tries - 1} gives {least} cycles of every kind in {cycles}")


def pwl(times_levels):
    points = " ".join(f"{time:.1f}n {level}" for time, level in times_levels)
    return f"pwl({points})"


def control_waves(bits, vdd, clock=None):
    """PWL sources for int_rst, bs, sel0..5, swap and vsel0..15 over the reset and integrating cycles."""
    clock = clock or Clock()
    states, units = dem_sequence(bits)
    rises, falls = clock.edges(len(bits))
    cycle_start = rises[clock.reset_cycles:]
    bit_times = [fall + BIT_DELAY_NS - EDGE_NS - Clock().high_ns for fall in falls[clock.reset_cycles:]]
    levels = {name: [] for name in ["int_rst", "bs", "swap"] + [f"sel{u}" for u in range(6)]
              + [f"vsel{u}" for u in range(16)]}

    def settle(name, time, value):
        wave = levels[name]
        level = vdd if value else 0
        if not wave:
            wave.append((0, level))
        elif wave[-1][1] != level:
            wave.append((time, wave[-1][1]))
            wave.append((time + 1, level))

    settle("int_rst", 0, 1)
    settle("bs", 0, 0)
    for name in levels:
        if name not in ("int_rst", "bs"):
            settle(name, 0, name in ("sel0", "vsel0"))
    settle("int_rst", cycle_start[0] + STATE_DELAY_NS, 0)
    for cycle, (bit, state, unit) in enumerate(zip(bits, states, units)):
        edge = cycle_start[cycle] + STATE_DELAY_NS
        for pointer in range(6):
            settle(f"sel{pointer}", edge, state % 6 == pointer)
        settle("swap", edge, state >= 6)
        for index in range(16):
            settle(f"vsel{index}", edge, unit == index)
        settle("bs", bit_times[cycle], bit)
    return levels, states


PHASES = ("p1", "xmod.p2", "xmod.p1e", "xmod.p2e", "xmod.strobe")
# Cint's plates on the switch side, which float while p2e is open
PLATES = ("xmod.xscnet.cint_p", "xmod.xscnet.cint_n")


def integrator_deck(header, netlist, bits, vdd, data_path, temperature_c=None, max_step_ns=None,
                    trtol=1, capacitors=False, set_vdd=False, clock=None, phases_path=None,
                    plates_path=None):
    """With set_vdd, the deck sets the supply to vdd in place of the corner's. clock (a Clock) replaces
    the 1 MHz clock, phases_path gets gck and the phase generator's outputs, and plates_path the
    output and Cint's switch-side plates."""
    clock = clock or Clock()
    waves, _ = control_waves(bits, vdd, clock)
    stop_us = clock.stop_us(len(bits))
    clock_source = clock.source(len(bits))
    vsel = " ".join(f"vsel{index}" for index in range(16))
    lines = [
        "* Mastif integrator driven by the front end, bit sequence and DEM rotations from the bench",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT}/spice/frontend.spice",
        f".include {ROOT}/spice/modulator.spice",
        *([] if temperature_c is None else [f".temp {temperature_c}"]),
        *([f".param vdd={vdd}"] if set_vdd else []),
        "vsup vdd 0 {vdd}",
        "xfront vdd 0 en trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb ibota vcm"
        " bias_ok frontend",
        f"xmod vdd 0 ea eb swap bs int_rst gck {vsel} ibota vcm cmp p1 modulator",
        "* next stage on cmp and p1, as in the macro",
        "xloadcmp cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1",
        "xloadp1 p1 0 0 vdd vdd p1_load sky130_fd_sc_hd__clkbuf_16",
        "* enable and trim code 8 through kit resistors",
        kit_resistor("en", "vdd", "en"),
        kit_resistor("trim0", "0", "trim0"), kit_resistor("trim1", "0", "trim1"),
        kit_resistor("trim2", "0", "trim2"), kit_resistor("trim3", "vdd", "trim3"),
        "* 1 MHz clock with real edges through a kit buffer" if clock == Clock()
        else "* clock with real edges through a kit buffer",
        f"vclk clk_source 0 {clock_source}",
        kit_resistor("clk", "clk_source", "clk_in"),
        "xbclk clk_in 0 0 vdd vdd gck sky130_fd_sc_hd__buf_2",
        "* controller outputs, each through a kit resistor and a kit buffer as in the controller",
    ]
    for name, wave in waves.items():
        lines.append(f"v{name} {name}_source 0 {pwl(wave)}")
        lines.append(kit_resistor(name, f"{name}_source", f"{name}_in"))
        lines.append(f"xb{name} {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    step = "" if max_step_ns is None else f" 0 {max_step_ns}n"
    phases = "" if phases_path is None else "".join(f" v({name})" for name in PHASES)
    plates = "" if plates_path is None else "".join(f" v({name})" for name in PLATES)
    lines += [
        f".save v(gck) v(bs) v(int_rst) v(xmod.outp) v(xmod.outn){phases}{plates}",
        f".options trtol={trtol}",
        ".control",
        "set num_threads=1",
        f"tran 2n {stop_us:.3f}u{step}",
        "let diff = v(xmod.outp) - v(xmod.outn)",
        f"wrdata {data_path} v(gck) v(bs) v(int_rst) diff",
    ]
    if phases_path is not None:
        lines.append(f"wrdata {phases_path} v(gck)" + phases)
    if plates_path is not None:
        lines.append(f"wrdata {plates_path} diff" + plates)
    if capacitors:
        # sampling capacitors of each slice, p and n side, as this sample drew them
        for unit in range(16):
            for side, name in (("p", "xc1"), ("n", "xc2")):
                lines += [f"let cap_{side}{unit} = @c.xmod.xscnet.x{unit}.{name}.c1[capacitance]",
                          f'echo "cap_{side}{unit} = $&cap_{side}{unit}"']
    lines += [
        'echo "integrator_done = 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def integrator_figures(header, netlist, work, vdd, vbe, dvbe, cycles=CYCLES, seed=SEED, name="integrator",
                       temperature_c=None, max_step_ns=None, trtol=1, capacitors=False, set_vdd=False,
                       clock=None, phases=False, plates=False):
    """Runs the forced-sequence deck and fits the steps. Returns the figures and a summary.

    With capacitors, each VBE cycle's ideal step is scaled by the weight of its sampling
    capacitors as the deck prints them, and the summary holds the sixteen weights. With phases,
    the summary holds the waveforms of gck and the phases (time first) and the held outputs, and
    with plates those of the output and Cint's switch-side plates.
    """
    bits = balanced_bits(vbe, dvbe, cycles, seed)
    data = os.path.join(work, f"{name}.data")
    deck = os.path.join(work, f"{name}.sp")
    phases_path = os.path.join(work, f"{name}.phases") if phases else None
    plates_path = os.path.join(work, f"{name}.plates") if plates else None
    with open(deck, "w") as handle:
        handle.write(integrator_deck(header, netlist, bits, vdd, data, temperature_c, max_step_ns, trtol,
                                     capacitors, set_vdd, clock, phases_path, plates_path))
    text = run_ngspice(deck, os.path.join(work, f"{name}.log"), timeout_s=1800)
    printed_values(text, ["integrator_done"])
    weights = printed_weights(text) if capacitors else None
    figures, summary = fit_run(data, bits, vdd, vbe, dvbe, weights)
    if phases:
        time, waves = read_wrdata(phases_path, 1 + len(PHASES))
        summary["phases"] = (time, waves)
    if plates:
        summary["plates"] = read_wrdata(plates_path, 1 + len(PLATES))
    return figures, summary


def printed_weights(text):
    """The sixteen slices' weights from the capacitors that a deck printed."""
    names = [f"cap_{side}{unit}" for side in "pn" for unit in range(16)]
    values = printed_values(text, names)
    return capacitor_weights([values[f"cap_p{unit}"] for unit in range(16)],
                             [values[f"cap_n{unit}"] for unit in range(16)])


def fit_run(data, bits, vdd, vbe, dvbe, weights=None, skip=0, least=3):
    """Figures and summary of one forced-sequence run from its wrdata file (gck, bs, int_rst, diff).

    The first skip integrating cycles are left out of the fit, and every kind needs least cycles.
    """
    time, (gck, bs, int_rst, output) = read_wrdata(data, 4)
    run_bits, outputs, resets = read_cycles(time, gck, bs, int_rst, output, vdd)
    starts = [i for i in range(1, len(resets)) if resets[i - 1] == 1 and resets[i] == 0]
    if len(starts) != 1:
        raise ValueError(f"expected one reset release in the run, found {len(starts)}")
    first = starts[0]
    window_bits = run_bits[first:first + len(bits)]
    if len(window_bits) != len(bits) or not np.array_equal(window_bits, bits):
        raise ValueError("the bits read back from the run are not the bits the bench drove")
    window_outputs = outputs[first - 1:first + len(bits)]
    states, units = dem_sequence(bits)
    previous = np.concatenate(([0], bits[:-1]))
    unit_weights = None if weights is None else weights[units]
    if not 0 <= skip < len(bits):
        raise ValueError(f"cannot leave out {skip} of {len(bits)} cycles")
    fitted = slice(skip, None)
    figures, residual = fit_integrator(bits[fitted], previous[fitted], window_outputs[skip:], states[fitted],
                                       vbe, dvbe, None if unit_weights is None else unit_weights[fitted], least)
    summary = dict(residual=residual, held_min=float(window_outputs[:-1].min()),
                   held_max=float(window_outputs[:-1].max()),
                   kinds={f"{('dvbe', 'vbe')[b]}_after_{('dvbe', 'vbe')[p]}": int(np.count_nonzero((bits == b) & (previous == p)))
                          for b in (0, 1) for p in (0, 1)})
    summary["outputs"] = window_outputs
    if weights is not None:
        summary["weights"] = weights
    return figures, summary


def capacitor_weights(positive, negative):
    """Weight of each slice's VBE step against the mean slice: the two sides' capacitors, each over
    its side's mean, averaged, since the differential step takes half of each."""
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != (16,) or negative.shape != (16,):
        raise ValueError("sixteen capacitors a side are needed")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))) or np.any(positive <= 0) \
            or np.any(negative <= 0):
        raise ValueError("capacitors must be finite and positive")
    return (positive / positive.mean() + negative / negative.mean()) / 2


def print_figures(figures, summary):
    print(f"gain_dvbe_after_dvbe = {figures['gain_dvbe_after_dvbe']:.6f}")
    print(f"gain_dvbe_after_vbe = {figures['gain_dvbe_after_vbe']:.6f}")
    print(f"gain_vbe_after_dvbe = {figures['gain_vbe_after_dvbe']:.6f}")
    print(f"gain_vbe_after_vbe = {figures['gain_vbe_after_vbe']:.6f}")
    print(f"eps_per_v = {figures['eps']:.6f}")
    print(f"fit_residual_uv = {summary['residual'] * 1e6:.2f}")
    print(f"held_min_v = {summary['held_min']:.4f}")
    print(f"held_max_v = {summary['held_max']:.4f}")
    worst = max(abs(figures[name] - 1) for name in ("gain_dvbe_after_dvbe", "gain_dvbe_after_vbe",
                                                    "gain_vbe_after_dvbe", "gain_vbe_after_vbe"))
    print(f"worst_gain_error_pct = {worst * 100:.4f}")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vbe, dvbe = frontend_states(header, netlist, work)
    figures, summary = integrator_figures(header, netlist, work, vdd, vbe, dvbe)
    for kind, count in summary["kinds"].items():
        print(f"cycles_{kind} = {count}")
    print_figures(figures, summary)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"integrator: {error}", file=sys.stderr)
        sys.exit(1)

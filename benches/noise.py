#!/usr/bin/env python3
"""Thermal noise of one integrating cycle, from .noise of the sampling and integrating phases."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)

from frontend_op import ROOT, kit_resistor  # noqa: E402
from mastif_model.loop import TRANSFER_DVBE, TRANSFER_VBE  # noqa: E402
from mastif_model.modulator import UNITS_DVBE, UNITS_VBE  # noqa: E402
from mastif_model.spice import printed_values, run_ngspice  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 1e6

# The switches' own kT/C has its pole near 1 GHz and is settled by 100 GHz. Above that the
# substrate resistors of the MOS models add a flat floor that a real sampling edge averages out.
# The top decade may move an rms total by 5 % at most.
BAND_HZ = (1.0, 100e9)
POINTS_PER_DECADE = 20
TOP_DECADE_LIMIT = 0.05

# p1 ends when gck falls and p2 when it rises, half a period later
SAMPLE_SPACING_S = 0.5 / CLOCK_HZ

CAPACITOR_PROBE_HZ = 1e6
RAIL_MARGIN_V = 0.05
SPECTRUM_TOLERANCE = 0.01

VBE_SLICE = "xnet.x0"
DVBE_SLICE = "xnet.x1"
SUMMING_NODES = ("sump", "sumn")
OUTPUT_NODES = ("outp", "outn")
KIT_CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
SPECTRAL_PLOT = "Noise Spectral Density Curves"
OPERATING_PLOT = "Operating Point"

# output of each .noise run and the phase it runs in
RUNS = {
    "vbe": ("p1", f"v({VBE_SLICE}.botp)"),
    "dvbe": ("p1", f"v({DVBE_SLICE}.botn, {DVBE_SLICE}.botp)"),
    "sum_p1": ("p1", "v(sump, sumn)"),
    "sum_p2": ("p2", "v(sump, sumn)"),
}

CATEGORIES = ("poly_bias", "poly_other", "pnp", "switch", "mos")


# netlist

@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple
    params: dict


PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


def logical_lines(text):
    """Lines of a SPICE text in lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def split_instance(line):
    params = {key: value.strip("'{}") for key, value in PARAMETER.findall(line)}
    words = PARAMETER.sub(" ", line).split()
    if len(words) < 3:
        raise ValueError(f"instance line too short: {line}")
    return words[0], tuple(words[1:-1]), words[-1], params


def read_subcircuits(text):
    """{name: (ports, body lines)} of a netlist, and its lines outside any subcircuit."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            subcircuits[current] = (tuple(word for word in words[2:] if "=" not in word), [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} is not closed")
    return subcircuits, top


def flatten(subcircuits, lines, prefix="", nets=None):
    """Kit devices under the instance lines, with paths and nets named as ngspice names them."""
    nets = nets or {}

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return nets.get(name, f"{prefix}{name}")

    devices = []
    for line in lines:
        if not line.startswith("x"):
            continue
        name, nodes, model, params = split_instance(line)
        path = f"{prefix}{name}"
        if model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            inner = {port: net(node) for port, node in zip(ports, nodes)}
            devices += flatten(subcircuits, body, f"{path}.", inner)
        elif model.startswith("sky130_fd_pr__"):
            devices.append(Device(path, model, tuple(net(node) for node in nodes), params))
        else:
            raise ValueError(f"{path}: subcircuit {model} is in no netlist")
    return devices


def capacitor_groups(devices):
    """Sampling units of one side, those among them with a slice switch of their own, and Cint.

    The sampling units are the kit capacitors on sump, and a unit whose bottom plate is a net
    inside a slice has its own switch. Cint is the kit capacitors on outn.
    """
    def on(node):
        return [device for device in devices if device.model == KIT_CAPACITOR and node in device.nets]

    sampling, cint, mirror = on(SUMMING_NODES[0]), on(OUTPUT_NODES[1]), on(OUTPUT_NODES[0])
    if not sampling or not cint:
        raise ValueError("no kit capacitors on the summing node or on the output")
    if len(cint) != len(mirror):
        raise ValueError(f"Cint has {len(cint)} units on outn but {len(mirror)} on outp")
    switched = [device for device in sampling
                if any(net != SUMMING_NODES[0] and net.count(".") >= 2 for net in device.nets)]
    return sampling, switched, cint


def geometry(device):
    try:
        return tuple(float(device.params[key]) for key in ("w", "l", "mf"))
    except (KeyError, ValueError) as error:
        raise ValueError(f"{device.path}: capacitor without a plain W, L and MF") from error


# ngspice raw files

@dataclass(frozen=True)
class Raw:
    plot: str
    names: tuple
    values: np.ndarray

    def column(self, name):
        if name not in self.names:
            raise ValueError(f"no vector {name} in the {self.plot} plot")
        return self.values[:, self.names.index(name)]


def read_raw(path):
    """Plot name, vector names and a points x vectors array of a binary ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = b"Binary:\n"
    cut = data.find(marker)
    if cut < 0:
        raise ValueError(f"{path}: no binary data")
    lines = data[:cut].decode("ascii").splitlines()
    fields = {}
    for index, line in enumerate(lines):
        if line == "Variables:":
            variables = lines[index + 1:]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no variable list")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: no variable or point count") from error
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags '{fields.get('Flags')}', expected real")
    if len(variables) != count:
        raise ValueError(f"{path}: {len(variables)} variables listed, {count} announced")
    names = []
    for index, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise ValueError(f"{path}: garbled variable line '{line}'")
        names.append(words[1])
    body = data[cut + len(marker):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return Raw(fields.get("Plotname", ""), tuple(names), values)


def device_of(vector):
    """Instance path behind a noise vector such as onoise.m.xnet.x0.xm5.msky130_fd_pr__nfet_01v8."""
    path = []
    for word in vector.split(".")[1:]:
        if not path and len(word) == 1:
            continue
        if not word.startswith("x"):
            break
        path.append(word)
    if not path:
        raise ValueError(f"noise vector {vector} names no instance")
    return ".".join(path)


def noise_spectra(raw):
    """Frequency and each device's output noise power (V^2/Hz) from the spectral plot of a .noise run.

    ngspice lists a device's total and then its parts (thermal, 1overf, id and so on) under
    longer names, so only the vectors that extend no other are counted. Their sum must match
    onoise_spectrum.
    """
    if raw.plot != SPECTRAL_PLOT:
        raise ValueError(f"plot '{raw.plot}' is not a noise spectrum")
    frequency = raw.column("frequency")
    total = raw.column("onoise_spectrum")
    if not np.all(np.isfinite(raw.values)):
        raise ValueError("the noise spectrum holds nan or infinite values")
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise frequencies are not positive and increasing")
    if np.any(raw.values[:, 1:] < 0):
        raise ValueError("the noise spectrum holds negative densities")
    vectors = [name for name in raw.names if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(vectors)

    def is_part(name):
        return any(name[:index] in present for index in range(len(name)) if name[index] in "._")

    powers = {}
    for name in vectors:
        if not is_part(name):
            device = device_of(name)
            powers[device] = powers.get(device, 0.0) + raw.column(name) ** 2
    if not powers:
        raise ValueError("the noise spectrum lists no devices")
    summed = sum(powers.values())
    mismatch = np.max(np.abs(summed - total ** 2) / np.maximum(total ** 2, 1e-300))
    if mismatch > SPECTRUM_TOLERANCE:
        raise ValueError(f"the devices' noise misses onoise_spectrum by {mismatch:.1%}")
    return frequency, powers


# integrals

def band_weights(frequency, spacing_s):
    """Weights a and b so that a @ S and b @ S integrate S and S cos(2 pi f spacing_s) over the points.

    S is taken as linear in f between points, and the cosine is integrated exactly, so it needs
    no fine grid where it swings many times between two points of the log grid.
    """
    f0, f1 = frequency[:-1], frequency[1:]
    width = f1 - f0
    plain = np.zeros(frequency.size)
    plain[:-1] += width / 2
    plain[1:] += width / 2
    k = 2 * math.pi * spacing_s
    middle, x = (f0 + f1) / 2, k * width / 2

    # sin x - x cos x by its series where the two terms would cancel
    small = x < 0.1
    odd_core = np.where(small, x ** 3 / 3 - x ** 5 / 30 + x ** 7 / 840, np.sin(x) - x * np.cos(x))
    even = 2 * np.cos(k * middle) * np.sin(x) / k
    odd = -2 * np.sin(k * middle) * odd_core / k ** 2
    cosine = np.zeros(frequency.size)
    cosine[:-1] += even / 2 - odd / width
    cosine[1:] += even / 2 + odd / width
    return plain, cosine


def cycle_weights(plain, cosine, gain_dvbe, gain_unit):
    """Weights of the dVBE group's and the VBE unit's noise power in the output of each kind of cycle.

    A dVBE cycle adds gain_dvbe x (d1 + d2) of the group's dVBE sampled at the ends of p1 and p2,
    and gain_unit x (s2 - s1) of the unit's bottom plate, which stays on the small emitter. A VBE
    cycle adds gain_dvbe x (d1 - d2) and gain_unit x (s1 + s2). Noise much slower than the clock
    so sees 2 gain_dvbe = 4 in a dVBE cycle and 2 gain_unit = 1/4 in a VBE cycle.
    """
    dvbe = 2 * gain_dvbe ** 2
    unit = 2 * gain_unit ** 2
    return {
        "dvbe_cycle": (dvbe * (plain + cosine), unit * (plain - cosine)),
        "vbe_cycle": (dvbe * (plain - cosine), unit * (plain + cosine)),
    }


def cds_power(plain, cosine, first, second, gain):
    """Output power of a summing-node noise sampled in p1 and again, with the other sign, in p2."""
    return gain ** 2 * float(plain @ (first + second) - 2 * cosine @ np.sqrt(first * second))


def thermal_rms(kelvin, capacitance):
    """sqrt(kT/C) in V."""
    if not (capacitance > 0 and kelvin > 0):
        raise ValueError(f"kT/C needs a positive capacitance and temperature, not {capacitance} F at {kelvin} K")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def ktc_output_rms(kelvin, c_side, c_int):
    """Output rms of the kT/C charges of one cycle: each side's sampling units in p1 and in p2, through Cint."""
    return 2 * thermal_rms(kelvin, c_side) * c_side / c_int


# deck

def header_temperature(header):
    with open(header) as handle:
        found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", handle.read(), flags=re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"{header}: expected one .temp line, found {len(found)}")
    return float(found[0])


TOP = """xfront vdd 0 en trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb ibota vcm bias_ok frontend
xnet vdd 0 ea eb swap bs int_rst p1 p1e p2 p2e {vsel} sump sumn outp outn scnet
xota vdd 0 ibota vcm sump sumn outp outn ota
xcmp vdd 0 outp outn strobe cmp comparator
xphases vdd 0 gck p1 p1e p2 p2e phase_strobe phases"""

# Trim code 8, DEM pointer 0, no swap, a dVBE cycle with slice 0 on the VBE buses. The comparator
# is held in reset, since a strobed latch at DC sits at its metastable point.
HIGH_NODES = ["en", "trim3", "sel0", "vsel0"]
LOW_NODES = (["trim0", "trim1", "trim2", "sel1", "sel2", "sel3", "sel4", "sel5", "swap", "bs", "int_rst",
              "strobe"] + [f"vsel{index}" for index in range(1, 16)])


def top_lines():
    lines = TOP.format(vsel=" ".join(f"vsel{index}" for index in range(16))).splitlines()
    lines += [kit_resistor(node, "high", node) for node in HIGH_NODES]
    lines += [kit_resistor(node, "low", node) for node in LOW_NODES]
    lines.append(kit_resistor("gck", "clock_level", "gck"))
    return lines


def probe_lines(geometries):
    lines = []
    for index, (width, length, multiplier) in enumerate(geometries):
        lines += [kit_resistor(f"probe{index}", f"probe{index}", f"plate{index}"),
                  f"xcprobe{index} plate{index} 0 {KIT_CAPACITOR} W={width:g} L={length:g} MF={multiplier:g} m=1"]
    return lines


def noise_deck(header, netlist, work, geometries):
    sweep = f"dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1"
    lines = [
        "* Mastif sampling and integrating phases for .noise",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/frontend.spice",
        ".param clock_high=1",
        "vsup vdd 0 {vdd}",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        "vclock clock_level 0 {clock_high*vdd} ac 1",
    ]
    lines += top_lines()
    lines += [
        "* The inductors hold the summing nodes at DC where the integrating phase leaves them",
        "* without feedback. They are open above a few hertz and make no noise.",
        "lholdp outp sumn 1e9",
        "lholdn outn sump 1e9",
        "* capacitors for their values at this corner",
    ]
    lines += [f"vprobe{index} probe{index} 0 dc 0 ac 1" for index in range(len(geometries))]
    lines += probe_lines(geometries)
    lines += [".control", "set num_threads=1", "op", f"write {work}/noise_op.raw",
              f"ac lin 1 {CAPACITOR_PROBE_HZ:g} {CAPACITOR_PROBE_HZ:g}"]
    for index in range(len(geometries)):
        lines += [f"let capacitor{index} = imag(-i(vprobe{index}) / v(plate{index})) / (2 * pi * {CAPACITOR_PROBE_HZ:g})",
                  f'echo "capacitor{index}_f = $&capacitor{index}"']
    phase = "p1"
    for run, (run_phase, output) in RUNS.items():
        if run_phase != phase:
            lines += ["alterparam clock_high = 0", "reset"]
            phase = run_phase
        lines += [f"noise {output} vclock {sweep}", "setplot previous", f"write {work}/noise_{run}.raw"]
    lines += ['echo "noise_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# design and runs

@dataclass
class Design:
    devices: list
    sampling: list
    switched: list
    cint: list
    geometries: list

    @property
    def by_path(self):
        return {device.path: device for device in self.devices}


def read_design(netlist):
    with open(netlist) as handle:
        subcircuits, _ = read_subcircuits(handle.read())
    with open(os.path.join(ROOT, "spice", "frontend.spice")) as handle:
        subcircuits.update(read_subcircuits(handle.read())[0])
    devices = flatten(subcircuits, logical_lines("\n".join(top_lines())))
    sampling, switched, cint = capacitor_groups(devices)
    if len(sampling) != UNITS_DVBE + UNITS_VBE:
        raise ValueError(f"{len(sampling)} sampling units on a side, the model has {UNITS_DVBE} + {UNITS_VBE}")
    geometries = sorted({geometry(device) for device in sampling + cint})
    devices += flatten(subcircuits, logical_lines("\n".join(probe_lines(geometries))))
    return Design(devices, sampling, switched, cint, geometries)


@dataclass
class Runs:
    capacitors: dict
    operating: Raw
    frequency: np.ndarray
    powers: dict


def simulate(header, netlist, work, design):
    deck = os.path.join(work, "noise.sp")
    with open(deck, "w") as handle:
        handle.write(noise_deck(header, netlist, work, design.geometries))
    text = run_ngspice(deck, os.path.join(work, "noise.log"), timeout_s=600)
    printed_values(text, ["noise_done"])
    names = [f"capacitor{index}_f" for index in range(len(design.geometries))]
    return read_runs(work, design, printed_values(text, names))


def read_runs(work, design, printed):
    capacitors = {shape: printed[f"capacitor{index}_f"] for index, shape in enumerate(design.geometries)}
    if any(not (0 < capacitance < 1e-9) for capacitance in capacitors.values()):
        raise ValueError(f"kit capacitor values {list(capacitors.values())} F are not sensible")
    operating = read_raw(os.path.join(work, "noise_op.raw"))
    if operating.plot != OPERATING_PLOT:
        raise ValueError(f"plot '{operating.plot}' is not an operating point")
    spectra = {run: noise_spectra(read_raw(os.path.join(work, f"noise_{run}.raw"))) for run in RUNS}
    frequency = spectra["vbe"][0]
    for run, (other, _) in spectra.items():
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise ValueError(f"the {run} run has other frequencies")
    powers = {run: found for run, (_, found) in spectra.items()}
    known = design.by_path
    for run, found in powers.items():
        unknown = sorted(set(found) - set(known))
        if unknown:
            raise ValueError(f"noise sources of the {run} run are in no netlist: {unknown[:3]}")
    return Runs(capacitors, operating, frequency, powers)


def switches(devices, operating, vdd):
    """MOS devices whose gate sits at a rail at the operating point."""
    found = set()
    for device in devices:
        if "fet" not in device.model:
            continue
        gate = device.nets[1]
        level = 0.0 if gate == "0" else float(operating.column(f"v({gate})")[0])
        if min(abs(level), abs(level - vdd)) < RAIL_MARGIN_V:
            found.add(device.path)
    return found


def category(device, switch_paths):
    if device.model.startswith("sky130_fd_pr__res_"):
        return "poly_bias" if device.path.startswith("xfront.xbias.") else "poly_other"
    if "pnp" in device.model or "npn" in device.model:
        return "pnp"
    if device.path in switch_paths:
        return "switch"
    return "mos"


def in_ota(device):
    return device.startswith("xota.")


class Cycle:
    """Noise of one integrating cycle at the differential output, from the runs of one corner.

    The front end is read at the bottom plates in the sampling phase (all but the OTA's devices)
    and the OTA and the switches on the summing nodes at those nodes in both phases. The parts
    are added in power and their couplings are left out, so the total errs high. A switch on the
    summing node also shows at the bottom plates, and the other slices' switches count as if
    their noise reached the group in phase.
    """

    def __init__(self, design, runs, kelvin, vdd):
        self.kelvin = kelvin
        self.frequency = runs.frequency
        self.powers = runs.powers
        value = runs.capacitors
        self.c_side = sum(value[geometry(device)] for device in design.sampling)
        self.c_int = sum(value[geometry(device)] for device in design.cint)
        self.c_unit = self.c_side / len(design.sampling)
        self.c_dvbe = UNITS_DVBE * self.c_unit
        self.gain_unit = self.c_unit / self.c_int
        self.gain_dvbe = self.c_dvbe / self.c_int
        self.gain_side = self.c_side / self.c_int
        for gain, transfer in ((self.gain_unit, TRANSFER_VBE), (self.gain_dvbe, TRANSFER_DVBE)):
            if abs(2 * gain / transfer - 1) > 0.05:
                raise ValueError(f"the capacitors give a transfer of {2 * gain:.3f}, the model {transfer}")

        by_path = design.by_path
        switch_paths = switches(design.devices, runs.operating, vdd)
        self.kind = {path: category(device, switch_paths) for path, device in by_path.items()}
        self.top_switches = {path for path in switch_paths if set(by_path[path].nets) & set(SUMMING_NODES)}

        # The group of sixteen averages the noise of the slice switches, which fifteen of its
        # units have one each, so a slice's own switches count 15/256 of their power.
        share = (len(design.switched) - UNITS_VBE) / UNITS_DVBE ** 2
        self.dvbe = {device: power * (share if device.startswith(f"{DVBE_SLICE}.") else 1.0)
                     for device, power in runs.powers["dvbe"].items() if not in_ota(device)}
        self.vbe = {device: power for device, power in runs.powers["vbe"].items() if not in_ota(device)}

    def band(self, top_hz=BAND_HZ[1], bottom_hz=BAND_HZ[0]):
        inside = (self.frequency >= bottom_hz * (1 - 1e-9)) & (self.frequency <= top_hz * (1 + 1e-9))
        plain, cosine = np.zeros(self.frequency.size), np.zeros(self.frequency.size)
        plain[inside], cosine[inside] = band_weights(self.frequency[inside], SAMPLE_SPACING_S)
        return plain, cosine

    def rms(self, powers, selection=lambda device: True):
        plain, _ = self.band()
        return math.sqrt(sum(float(plain @ power) for device, power in powers.items() if selection(device)))

    def summing(self, selection, plain, cosine):
        first = [power for device, power in self.powers["sum_p1"].items() if selection(device)]
        second = [power for device, power in self.powers["sum_p2"].items() if selection(device)]
        if not first or not second:
            raise ValueError("no OTA device or summing-node switch among the noise sources")
        return cds_power(plain, cosine, np.sum(first, axis=0), np.sum(second, axis=0), self.gain_side)

    def power(self, top_hz=BAND_HZ[1], bottom_hz=BAND_HZ[0]):
        """Output power of each kind of cycle (V^2), the front end by kind of device."""
        plain, cosine = self.band(top_hz, bottom_hz)
        # the unit parked on vss samples its switches alone, twice a cycle
        parked = 2 * (self.gain_unit * thermal_rms(self.kelvin, self.c_unit)) ** 2
        result = {}
        for cycle, (dvbe_weights, unit_weights) in cycle_weights(plain, cosine, self.gain_dvbe,
                                                                 self.gain_unit).items():
            parts = dict.fromkeys(CATEGORIES, 0.0)
            for device, power in self.dvbe.items():
                parts[self.kind[device]] += float(dvbe_weights @ power)
            for device, power in self.vbe.items():
                parts[self.kind[device]] += float(unit_weights @ power)
            parts["switch"] += parked
            result[cycle] = parts
        result["ota"] = self.summing(in_ota, plain, cosine)
        result["top_switches"] = self.summing(lambda device: device in self.top_switches, plain, cosine)
        return result

    def devices(self):
        """Each device's part of the front end's output power in each kind of cycle (V^2)."""
        plain, cosine = self.band()
        table = {}
        for cycle, (dvbe_weights, unit_weights) in cycle_weights(plain, cosine, self.gain_dvbe,
                                                                 self.gain_unit).items():
            for powers, weights in ((self.dvbe, dvbe_weights), (self.vbe, unit_weights)):
                for device, power in powers.items():
                    row = table.setdefault(device, {"dvbe_cycle": 0.0, "vbe_cycle": 0.0})
                    row[cycle] += float(weights @ power)
        return table

    def totals(self, top_hz=BAND_HZ[1]):
        power = self.power(top_hz)
        common = power["ota"] + power["top_switches"]
        return {cycle: sum(power[cycle].values()) + common for cycle in ("dvbe_cycle", "vbe_cycle")}


def cycle_figures(cycle):
    power = cycle.power()
    totals = cycle.totals()
    shorter = cycle.totals(BAND_HZ[1] / 10)
    for name, total in totals.items():
        change = 1 - math.sqrt(shorter[name] / total)
        if change > TOP_DECADE_LIMIT:
            raise ValueError(f"the top decade moves the {name} noise by {change:.1%}")
    kelvin = cycle.kelvin
    figures = {
        "vbe_rms": cycle.rms(cycle.vbe),
        "dvbe_rms": cycle.rms(cycle.dvbe),
        "ota_input_rms": cycle.rms(cycle.powers["sum_p2"], in_ota),
        "ota_rms": math.sqrt(power["ota"]),
        "top_switch_rms": math.sqrt(power["top_switches"]),
        "ktc_unit_rms": thermal_rms(kelvin, cycle.c_unit),
        "ktc_sixteen_rms": thermal_rms(kelvin, cycle.c_dvbe),
        "ktc_cint_rms": thermal_rms(kelvin, cycle.c_int),
        "ktc_output_rms": ktc_output_rms(kelvin, cycle.c_side, cycle.c_int),
    }
    for name in ("dvbe_cycle", "vbe_cycle"):
        frontend = sum(power[name].values())
        figures[f"frontend_{name}_rms"] = math.sqrt(frontend)
        figures[f"total_{name}_rms"] = math.sqrt(totals[name])
        for kind in ("poly_bias", "switch", "pnp"):
            figures[f"frontend_{name}_{kind}_pct"] = 100 * power[name][kind] / frontend
        figures[f"frontend_{name}_other_pct"] = 100 * (power[name]["mos"] + power[name]["poly_other"]) / frontend
    figures["unit_capacitor_f"] = cycle.c_unit
    figures["cint_f"] = cycle.c_int
    for name, number in figures.items():
        if not math.isfinite(number) or number < 0 or (number == 0 and not name.endswith("_pct")):
            raise ValueError(f"{name} = {number} is not a positive noise figure")
    return figures


def write_devices(cycle, path):
    rows = sorted(cycle.devices().items(), key=lambda item: -item[1]["dvbe_cycle"])
    with open(path, "w") as handle:
        handle.write("device,kind,dvbe_cycle_v2,vbe_cycle_v2\n")
        for device, row in rows:
            handle.write(f"{device},{cycle.kind[device]},{row['dvbe_cycle']:.4e},{row['vbe_cycle']:.4e}\n")


def noise_figures(header, netlist, work, vdd):
    """Rms noise of one cycle at the output and its parts (V), and the front end's shares (%).

    Each device's part of the front end is written to noise_devices.csv in the work folder.
    """
    design = read_design(netlist)
    runs = simulate(header, netlist, work, design)
    cycle = Cycle(design, runs, header_temperature(header) + 273.15, vdd)
    figures = cycle_figures(cycle)
    write_devices(cycle, os.path.join(work, "noise_devices.csv"))
    return figures


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, number in noise_figures(header, netlist, work, vdd).items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)

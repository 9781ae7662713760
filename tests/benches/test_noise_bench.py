"""The noise bench's readers and integrals, on an RC whose noise is known and on small netlists."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import noise  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases" / "noise"
KELVIN = 300.15
RC_OHM = 500e3
RC_FARAD = 1e-12

# the RC's pole is at 1 / (2 pi spacing), so its noise one spacing apart correlates by exp(-1)
SPACING_S = RC_OHM * RC_FARAD


def case(name):
    return str(CASES / name)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    # the raw file is made here rather than committed, as every waveform is
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(case("rc.sp"), folder)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return str(folder / "rc.raw")


def garbled(rc_raw, tmp_path, change):
    with open(rc_raw, "rb") as handle:
        data = change(handle.read())
    path = tmp_path / "garbled.raw"
    path.write_bytes(data)
    return str(path)


def rc_spectrum(path):
    frequency, powers = noise.noise_spectra(noise.read_raw(path))
    assert list(powers) == ["xr1"]
    return frequency, powers["xr1"]


def test_rc_density_is_4ktr(rc_raw):
    _, power = rc_spectrum(rc_raw)
    assert math.sqrt(power[0]) == pytest.approx(math.sqrt(4 * noise.BOLTZMANN * KELVIN * RC_OHM), rel=1e-3)


def test_rc_integral_is_ktc(rc_raw):
    frequency, power = rc_spectrum(rc_raw)
    plain, cosine = noise.band_weights(frequency, SPACING_S)
    ktc = noise.BOLTZMANN * KELVIN / RC_FARAD
    assert plain @ power == pytest.approx(ktc, rel=0.005)
    assert cosine @ power == pytest.approx(ktc * math.exp(-1), rel=0.005)


def test_rc_total_is_ktc(rc_raw):
    frequency, power = rc_spectrum(rc_raw)
    plain, _ = noise.band_weights(frequency, SPACING_S)
    assert math.sqrt(plain @ power) == pytest.approx(noise.thermal_rms(KELVIN, RC_FARAD), rel=0.005)


@pytest.mark.parametrize("change", [lambda data: data[:-100],
                                    lambda data: data.replace(b"No. Variables: 6", b"No. Variables: 7", 1),
                                    lambda data: data.replace(b"Flags: real", b"Flags: complex", 1)],
                         ids=["truncated", "count", "complex"])
def test_garbled_raw_fails(rc_raw, tmp_path, change):
    path = garbled(rc_raw, tmp_path, change)
    with open(path, "rb") as handle, open(rc_raw, "rb") as original:
        assert handle.read() != original.read()
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_raw(str(tmp_path / "noise_vbe.raw"))


def test_nan_in_spectrum_fails(rc_raw):
    raw = noise.read_raw(rc_raw)
    values = raw.values.copy()
    values[10, raw.names.index("onoise_spectrum")] = float("nan")
    with pytest.raises(ValueError, match="nan"):
        noise.noise_spectra(noise.Raw(raw.plot, raw.names, values))


def altered(rc_raw, change):
    raw = noise.read_raw(rc_raw)
    values = raw.values.copy()
    change(values, raw.names)
    return noise.Raw(raw.plot, raw.names, values)


def test_negative_density_fails(rc_raw):
    def negative(values, names):
        values[10, names.index("onoise_r.xr1.r1")] = -1e-9

    with pytest.raises(ValueError, match="negative"):
        noise.noise_spectra(altered(rc_raw, negative))


def test_devices_short_of_the_total_fail(rc_raw):
    def halve(values, names):
        values[:, names.index("onoise_r.xr1.r1")] /= 2

    with pytest.raises(ValueError, match="misses onoise_spectrum"):
        noise.noise_spectra(altered(rc_raw, halve))


def test_other_plot_fails(rc_raw):
    raw = noise.read_raw(rc_raw)
    with pytest.raises(ValueError, match="not a noise spectrum"):
        noise.noise_spectra(noise.Raw("Operating Point", raw.names, raw.values))


@pytest.mark.parametrize("vector, path", [
    ("onoise.m.xnet.x0.xm5.msky130_fd_pr__nfet_01v8", "xnet.x0.xm5"),
    ("onoise_q.xfront.xpnp.x0.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "xfront.xpnp.x0"),
    ("onoise_r.xfront.xbias.xrf.rbody", "xfront.xbias.xrf"),
])
def test_device_of_noise_vectors(vector, path):
    assert noise.device_of(vector) == path


def test_vector_of_no_instance_fails():
    with pytest.raises(ValueError):
        noise.device_of("onoise_r1")


def test_ktc_known_answers():
    assert noise.thermal_rms(KELVIN, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)
    # two sides and two phases of 1 pF, through 0.5 pF
    assert noise.ktc_output_rms(KELVIN, 1e-12, 0.5e-12) == pytest.approx(4 * 64.37e-6, rel=1e-3)


@pytest.mark.parametrize("capacitance", [0.0, -1e-12, float("nan")])
def test_ktc_of_no_capacitance_fails(capacitance):
    with pytest.raises(ValueError):
        noise.thermal_rms(KELVIN, capacitance)


def test_slow_noise_sees_the_transfers():
    frequency = np.logspace(0, 4, 81)
    plain, cosine = noise.band_weights(frequency, noise.SAMPLE_SPACING_S)
    weights = noise.cycle_weights(plain, cosine, gain_dvbe=2.0, gain_unit=0.125)
    flat = np.ones(frequency.size)
    band = plain @ flat
    dvbe_group, unit = weights["dvbe_cycle"]
    assert dvbe_group @ flat == pytest.approx(4.0 ** 2 * band, rel=1e-4)
    assert unit @ flat == pytest.approx(0, abs=1e-4 * 0.25 ** 2 * band)
    dvbe_group, unit = weights["vbe_cycle"]
    assert unit @ flat == pytest.approx(0.25 ** 2 * band, rel=1e-4)
    assert dvbe_group @ flat == pytest.approx(0, abs=1e-4 * 4.0 ** 2 * band)


def test_fast_noise_adds_from_both_samples():
    frequency = np.logspace(9, 11, 41)
    plain, cosine = noise.band_weights(frequency, noise.SAMPLE_SPACING_S)
    flat = np.ones(frequency.size)
    band = plain @ flat
    for dvbe_group, unit in noise.cycle_weights(plain, cosine, 2.0, 0.125).values():
        assert dvbe_group @ flat == pytest.approx(2 * 2.0 ** 2 * band, rel=0.01)
        assert unit @ flat == pytest.approx(2 * 0.125 ** 2 * band, rel=0.01)


def test_correlated_double_sampling_cancels_slow_noise():
    slow = np.logspace(0, 3, 61)
    plain, cosine = noise.band_weights(slow, noise.SAMPLE_SPACING_S)
    same = np.full(slow.size, 1e-12)
    assert noise.cds_power(plain, cosine, same, same, 2.0) == pytest.approx(0, abs=1e-4 * 2.0 ** 2 * (plain @ same))
    fast = np.logspace(9, 11, 41)
    plain, cosine = noise.band_weights(fast, noise.SAMPLE_SPACING_S)
    first, second = np.full(fast.size, 1e-18), np.full(fast.size, 4e-18)
    expected = 2.0 ** 2 * (plain @ (first + second))
    assert noise.cds_power(plain, cosine, first, second, 2.0) == pytest.approx(expected, rel=0.01)


def netlist(name):
    with open(case(name)) as handle:
        return noise.read_subcircuits(handle.read())[0]


def test_flatten_names_devices_and_nets_as_ngspice():
    devices = noise.flatten(netlist("cells.spice"), ["xnet 0 v0 v1 sump sumn outp outn net"])
    by_path = {device.path: device for device in devices}
    assert by_path["xnet.x1.xm1"].nets == ("xnet.x1.bot", "v1", "xnet.bus", "0")
    assert by_path["xnet.x1.xm1"].params["pd"] == "2*int((nf+1)/2) * (w/nf + 0.29)"
    assert by_path["xnet.xr1"].model == "sky130_fd_pr__res_high_po"
    sampling, switched, cint = noise.capacitor_groups(devices)
    assert sorted(device.path for device in sampling) == ["xnet.x0.xc1", "xnet.x1.xc1", "xnet.xc2"]
    assert sorted(device.path for device in switched) == ["xnet.x0.xc1", "xnet.x1.xc1"]
    assert [noise.geometry(device) for device in cint] == [(10.0, 5.0, 1.0)]


def test_instance_with_a_port_too_many_fails():
    with pytest.raises(ValueError, match="ports"):
        noise.flatten(netlist("cells_pair.spice"), ["x1 a b c pair"])


def test_instance_of_no_subcircuit_fails():
    with pytest.raises(ValueError, match="in no netlist"):
        noise.flatten(netlist("cells_unknown.spice"), ["x1 a b pair"])


def test_open_subcircuit_fails():
    with pytest.raises(ValueError, match="not closed"):
        netlist("cells_open.spice")


def test_switches_are_gates_at_a_rail():
    devices = noise.flatten(netlist("cells.spice"), ["xnet 0 v0 v1 sump sumn outp outn net"])
    operating = noise.Raw("Operating Point", ("v(v0)", "v(v1)"), np.array([[1.8, 0.9]]))
    assert noise.switches(devices, operating, 1.8) == {"xnet.x0.xm1"}
    kinds = {device.path: noise.category(device, {"xnet.x0.xm1"}) for device in devices}
    assert kinds["xnet.x0.xm1"] == "switch"
    assert kinds["xnet.x1.xm1"] == "mos"
    assert kinds["xnet.xr1"] == "poly_other"


def test_header_temperature():
    assert noise.header_temperature(case("header.spice")) == 27.0
    with pytest.raises(ValueError):
        noise.header_temperature(case("header_no_temp.spice"))


class StubCycle:
    """A cycle whose noise grows by a chosen factor over the top decade."""

    kelvin = KELVIN
    c_unit, c_dvbe, c_side, c_int = 54e-15, 864e-15, 918e-15, 432e-15
    vbe = dvbe = {}
    powers = {"sum_p2": {}}

    def __init__(self, front, top_growth=1.0):
        self.front = front
        self.top_growth = top_growth

    def rms(self, powers, selection=None):
        return 1e-4

    def power(self):
        parts = {"poly_bias": 0.01 * self.front, "poly_other": 0.0, "pnp": 0.2 * self.front,
                 "switch": 0.6 * self.front, "mos": 0.19 * self.front}
        return {"dvbe_cycle": parts, "vbe_cycle": parts, "ota": 4e-7, "top_switches": 4e-8}

    def totals(self, top_hz=noise.BAND_HZ[1]):
        total = self.front + 4.4e-7
        return dict.fromkeys(("dvbe_cycle", "vbe_cycle"), total if top_hz == noise.BAND_HZ[1] else total / self.top_growth)


def test_figures_of_a_sound_cycle():
    figures = noise.cycle_figures(StubCycle(2.5e-7))
    assert figures["total_dvbe_cycle_rms"] == pytest.approx(math.sqrt(6.9e-7))
    assert figures["frontend_vbe_cycle_poly_bias_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("stub", [StubCycle(float("nan")), StubCycle(2.5e-7, top_growth=1.2)])
def test_figures_of_an_unsound_cycle_fail(stub):
    with pytest.raises(ValueError):
        noise.cycle_figures(stub)

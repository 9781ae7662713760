"""ngspice re-evaluates the kit's devices at a new option temp between analyses of one process.

The accuracy bench runs its three integrator temperatures in one deck on that behaviour, so it is
checked here on the kit's own PNP, an NMOS with its mismatch drawn and a poly resistor, against
one process a temperature.
"""
import os
import re
import subprocess

import pytest

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined"
TEMPERATURES_C = (-40, 27, 100)

HEADER = f"""
.param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {MODELS}/continuous/parameters_fet_tt.spice
.include {MODELS}/continuous/parameters_res_nom.spice
.include {MODELS}/continuous/parameters_cap_nom.spice
.include {MODELS}/continuous/models_global.spice
.include {MODELS}/continuous/models_fet.spice
.include {MODELS}/continuous/models_bjt.spice
.include {MODELS}/continuous/models_diodes.spice
.include {MODELS}/continuous/models_resistors.spice
.include {MODELS}/continuous/models_capacitors.spice
.include {MODELS}/corners/tt.spice
.include {MODELS}/corners/tt/specialized_cells.spice
.include {MODELS}/rescap/res_typical__cap_typical.spice
.include {MODELS}/rescap/res_typical__cap_typical__lin.spice
.option seed=3
"""

CIRCUIT = """
vsup vdd 0 1.8
xre vdd e 0 sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
xrd vdd d 0 sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
xm d d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xrr vdd r 0 sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
xrp r 0 0 sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
"""

LINE = re.compile(r"^point (\S+) (\S+) (\S+) (\S+)$", re.M)


def run(folder, name, control):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{HEADER}{CIRCUIT}.control\nset num_threads=1\n{control}.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {float(t): tuple(float(v) for v in rest) for t, *rest in LINE.findall(result.stdout)}


def point(temperature):
    return (f"op\nprint v(e) v(d) v(r)\n"
            f'echo "point {temperature} $&v(e) $&v(d) $&v(r)"\n')


@pytest.fixture()
def folder(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    return tmp_path


def test_one_process_reads_as_one_process_a_temperature(folder):
    separate = {}
    for temperature in TEMPERATURES_C:
        separate.update(run(folder, f"alone{temperature}".replace("-", "m"),
                            f"option temp={temperature}\n" + point(temperature)))
    together = run(folder, "together", "".join(f"option temp={t}\n" + point(t) for t in (27, -40, 100)))
    assert set(separate) == set(together) == {float(t) for t in TEMPERATURES_C}
    for temperature in TEMPERATURES_C:
        assert together[temperature] == pytest.approx(separate[temperature], abs=2e-6)
    # the temperature did reach the devices: VBE falls by about 2 mV/K and the NMOS diode moves,
    # while the divider of two resistors of one width stays put
    vbe = [separate[t][0] for t in TEMPERATURES_C]
    assert vbe[0] - vbe[2] == pytest.approx(0.0019 * 140, rel=0.2)
    assert abs(separate[-40][1] - separate[100][1]) > 5e-3
    assert abs(separate[-40][2] - separate[100][2]) < 2e-3


def test_a_deck_that_fails_is_not_read_as_points(folder):
    with pytest.raises(AssertionError):
        run(folder, "broken", "option temp=27\nop\nprint v(nowhere)\nquit 1\n")

"""The comparator bench's measurement, run on behavioural stand-ins with known answers."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "comparator.sp"



def test_ngspice_is_installed():
    # the cases below need it, and a missing simulator must fail rather than skip
    assert shutil.which("ngspice") is not None

# plain passives and logic in place of the kit's
KIT = """
.subckt sky130_fd_pr__res_high_po a b body W=1 L=1 mult=1
R1 a b {1000*L}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b W=1 L=1 MF=1
C1 a b {2f*W*L}
.ends
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
B1 X 0 V = {vdd}*(V(A) > {vdd/2})
.ends
.subckt sky130_fd_sc_hd__o311a_1 A1 A2 A3 B1 C1 VGND VNB VPB VPWR X
C1 B1 0 2f
R1 X 0 1meg
.ends
"""

# strobe follows gck through an RC of about 1 ns; a dead strobe stays low
PHASES = """
.subckt phases vdd vss gck p1 p1e p2 p2e strobe
R1 gck strobe {rise*1k}
C1 strobe 0 1p
.ends
"""

# Decides sign(inp - inn + offset) as held at the strobe, through a delay line for each sign. The
# SR latch is a current-driven capacitor that holds cmp while s1 and s2 are both high. A kick
# capacitor steps inp 20 ns after the strobe.
COMPARATOR = """
.subckt comparator vdd vss inp inn strobe cmp
.model hold_switch sw vt=0.9 vh=0.1 ron=1 roff=1e12
Bstrobe strobe_copy 0 V = V(strobe)
Bdiff diff 0 V = V(inp) - V(inn) + {offset}
Bopen open 0 V = V(vdd) - V(strobe_copy)
Shold diff held open 0 hold_switch
Cheld held 0 1p
Tplus strobe_copy 0 strobe_plus 0 Z0=50 TD={delay_plus}
Rplus strobe_plus 0 50
Tminus strobe_copy 0 strobe_minus 0 Z0=50 TD={delay_minus}
Rminus strobe_minus 0 50
Bs1 s1 0 V = V(vdd)*(1 - (V(strobe_plus) > V(vdd)/2)*(V(held) > 0))
Bs2 s2 0 V = V(vdd)*(1 - (V(strobe_minus) > V(vdd)/2)*(V(held) < 0))
Bcmp 0 cmp I = 1m*((V(s1) < V(vdd)/2)*(V(vdd) - V(cmp)) - (V(s2) < V(vdd)/2)*V(cmp))
Ccmp cmp 0 10f
Rcmp cmp 0 1e12
Tkick strobe_copy 0 strobe_late 0 Z0=50 TD=20n
Rkick strobe_late 0 50
Bkick kick_drive 0 V = V(vdd)*(V(strobe_late) > V(vdd)/2)
Ckick kick_drive inp {kick + 1e-21}
.ends
"""


def run_bench(tmp_path, delay_plus="5n", delay_minus="5n", offset="0", swap=False, rise="1",
              kick="0", tmax="0.1n", edit=None):
    text = BENCH.read_text()
    text = re.sub(r"^\.include .*sky130_fd_sc_hd\.spice$", "", text, flags=re.M)
    # the strobe's breakpoint comb, as signoff resolves $ROOT
    text = text.replace("$ROOT", str(ROOT))
    assert ".param vcm={vdd/2} tmax=0.2n" in text
    text = text.replace(".param vcm={vdd/2} tmax=0.2n", f".param vcm={{vdd/2}} tmax={tmax}")
    if swap:
        text = text.replace("Xcmp vdda vss outp outn", "Xcmp vdda vss outn outp")
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    title, body = text.split("\n", 1)
    header = (f".param vdd=1.8 delay_plus={delay_plus} delay_minus={delay_minus} offset={offset}"
              f" rise={rise} kick={kick}\n"
              + KIT + PHASES + COMPARATOR)
    deck = tmp_path / "bench.sp"
    deck.write_text(title + "\n" + header + body)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(wrong_decisions|t_decide_ns|t_decide_1mv_ns|kick_mv|failed_measures)"
                         r" = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_ideal_comparator(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["wrong_decisions"] == 0
    assert 4.9 < figures["t_decide_ns"] < 5.3
    assert figures["t_decide_1mv_ns"] == pytest.approx(figures["t_decide_ns"], abs=0.2)
    assert figures["kick_mv"] < 0.1


def test_kick(tmp_path):
    # 1.6 fF from the delayed strobe onto one 288 fF input steps it by 9.9 mV
    figures = run_bench(tmp_path, kick="1.6f")
    assert figures["wrong_decisions"] == 0
    assert 9.5 < figures["kick_mv"] < 10.3


def test_delay_is_not_halved_or_doubled(tmp_path):
    figures = run_bench(tmp_path, delay_plus="10n", delay_minus="10n")
    assert 9.9 < figures["t_decide_ns"] < 10.3


def test_swapped_inputs(tmp_path):
    assert run_bench(tmp_path, swap=True)["wrong_decisions"] == 21


def test_offset_flips_the_small_decisions(tmp_path):
    # +1.5 mV turns the two -1 mV decisions, -3 mV the four +1 and +2 mV ones
    assert run_bench(tmp_path, offset="1.5m")["wrong_decisions"] == 2
    assert run_bench(tmp_path, offset="-3m")["wrong_decisions"] == 4


@pytest.mark.parametrize("delays", [("5n", "9n"), ("9n", "5n")])
def test_slowest_sign_in_either_order(tmp_path, delays):
    figures = run_bench(tmp_path, delay_plus=delays[0], delay_minus=delays[1])
    assert figures["wrong_decisions"] == 0
    assert 8.9 < figures["t_decide_ns"] < 9.3


def test_dead_strobe_decides_nothing(tmp_path):
    assert run_bench(tmp_path, rise="1e6")["wrong_decisions"] == 21


def test_input_not_at_its_level_prints_no_figures(tmp_path):
    figures = run_bench(tmp_path, edit=("XRn srcn outn", "XRn srcp outn"))
    assert figures.get("failed_measures", 0) > 0
    assert "wrong_decisions" not in figures
    assert "t_decide_ns" not in figures

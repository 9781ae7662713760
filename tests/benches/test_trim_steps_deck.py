"""The trim-steps deck's own arithmetic, run by ngspice on stand-in currents with known steps."""
import os
import re
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "trim_steps.sp")


def control_section():
    text = open(DECK).read()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


def run(current_expression, tmp_path):
    """The deck's control section on one current source whose value follows the code parameter."""
    deck = tmp_path / "steps.sp"
    deck.write_text("\n".join([
        "* stand-in for the unit current",
        ".param code=0",
        f"isrc 0 eau dc {{{current_expression}}}",
        "vprobea eau ea 0",
        "rload ea 0 1k",
        "* stand-in for the start-up detector node, at 50 mV",
        ".subckt standin top",
        "rtop top x 1k",
        "rbottom x 0 1k",
        ".ends",
        "vtop top 0 0.1",
        "xbias top standin",
        control_section(),
        ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    return dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)), result.stdout


def test_equal_steps_give_no_spread(tmp_path):
    figures, _ = run("1e-6 + 5e-8 * code", tmp_path)
    assert float(figures["trim_step_spread"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["trim_mean_step"]) == pytest.approx(5e-8, rel=1e-6)
    assert float(figures["trim_range"]) == pytest.approx(1.75e-6 / 1e-6, rel=1e-6)
    assert float(figures["unit_current_code15"]) == pytest.approx(1.75e-6, rel=1e-6)
    assert float(figures["startup_detector_v"]) == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("code", [2, 12])
def test_one_large_step_sets_the_spread_wherever_it_is(code, tmp_path):
    # one step of 2e-8 extra at code -> code + 1: mean step 5e-8 + 2e-8/15
    figures, _ = run(f"1e-6 + 5e-8 * code + (code > {code} ? 2e-8 : 0)", tmp_path)
    mean = 5e-8 + 2e-8 / 15
    assert float(figures["trim_step_spread"]) == pytest.approx(7e-8 / mean - 1, rel=1e-4)
    assert float(figures["trim_min_step"]) == pytest.approx(5e-8, rel=1e-6)


def test_falling_current_shows_as_negative_step(tmp_path):
    figures, _ = run("2e-6 - 5e-8 * code", tmp_path)
    assert float(figures["trim_min_step"]) == pytest.approx(-5e-8, rel=1e-6)


def test_a_code_without_current_prints_no_figures(tmp_path):
    figures, text = run("code == 5 ? 0 : 1e-6 + 5e-8 * code", tmp_path)
    assert "trim_step_spread" not in figures
    assert "1 codes without emitter current" in text

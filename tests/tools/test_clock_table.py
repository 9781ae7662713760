from pathlib import Path

import pytest

from clock_table import read_log, shifts
from readout_line import equations_front_end

CASES = Path(__file__).resolve().parents[1] / "cases" / "clock"
NOMINAL, _, _ = equations_front_end()


def test_reads_each_clock_of_a_log():
    points = read_log((CASES / "duty.log").read_text())
    assert sorted(points) == ["f1000k_d40", "f1000k_d50"]
    assert points["f1000k_d40"]["gain_dvbe_after_vbe"] == pytest.approx(1.001)
    assert points["f1000k_d40"]["p1_width_ns"] == pytest.approx(368.8)
    assert points["f1000k_d40"]["p2_width_ns"] == pytest.approx(568.7)
    assert points["f1000k_d50"]["eps"] == pytest.approx(-0.00045)


def test_shift_of_one_gain_against_the_reference():
    result = shifts(read_log((CASES / "duty.log").read_text()), NOMINAL)
    assert result["f1000k_d50"] == (0.0, 0.0)
    before, after = result["f1000k_d40"]
    # 0.1 % on the dVBE gain after a VBE cycle, about 160 C per unit near mu = 1/2
    assert before == pytest.approx(0.16, rel=0.05)
    assert 0 < after < before


@pytest.mark.parametrize("case", ["no_reference.log", "garbled.log"])
def test_garbled_or_incomplete_logs_fail(case):
    with pytest.raises(ValueError):
        read_log((CASES / case).read_text())
    with pytest.raises(ValueError):
        read_log("")

"""The supply bench's reading and slope, on figures with known answers."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))

from frontend_op import frontend_deck  # noqa: E402
from integrator import integrator_deck  # noqa: E402
from mastif_model.fixed_readout import COEFFICIENTS_C, MU0  # noqa: E402
from mastif_model.loop import LoopFigures  # noqa: E402
from supply import reading_c, slope_c_per_v  # noqa: E402


def figures(vbe, dvbe):
    return LoopFigures(vbe=(vbe,) * 12, dvbe=(dvbe,) * 12)


def test_reading_follows_charge_balance():
    # ideal integrator: 4 dVBE up, VBE / 4 down, so mu = 16 dVBE / (16 dVBE + VBE)
    vbe, dvbe = 0.6654, 0.04219
    mu = 16 * dvbe / (16 * dvbe + vbe)
    expected = 30.0 + sum(value * (mu - MU0) ** power for power, value in enumerate(COEFFICIENTS_C, 1))
    assert reading_c(figures(vbe, dvbe)) == pytest.approx(expected, abs=0.01)


def test_lower_vbe_reads_hotter():
    # 1 mV less VBE at the same dVBE raises mu by about 3.7e-4, about 0.24 C
    base = reading_c(figures(0.6654, 0.04219))
    lower = reading_c(figures(0.6644, 0.04219))
    assert 0.15 < lower - base < 0.35


def test_slope_is_signed_per_volt_in_either_order():
    assert slope_c_per_v({1.7: 27.0, 1.9: 26.9}) == pytest.approx(-0.5)
    assert slope_c_per_v({1.9: 26.9, 1.7: 27.0}) == pytest.approx(-0.5)
    assert slope_c_per_v({1.7: 26.9, 1.9: 27.0}) == pytest.approx(0.5)
    assert slope_c_per_v({1.9: 27.0, 1.7: 26.9}) == pytest.approx(0.5)


@pytest.mark.parametrize("readings", [{1.7: 27.0}, {1.7: 27.0, 1.8: 27.0, 1.9: 27.0},
                                      {1.7: 27.0, 1.9: float("nan")}, {1.7: 27.0, 1.705: 27.1}])
def test_slope_of_bad_readings_fails(readings):
    with pytest.raises(ValueError):
        slope_c_per_v(readings)


def test_decks_take_the_supply_after_the_corner_header():
    deck = frontend_deck("/corner/header.spice", "/corner/cells.spice", supply=1.7).splitlines()
    assert deck.index(".param vdd=1.7") > deck.index(".include /corner/header.spice")
    assert ".param vdd" not in frontend_deck("/corner/header.spice", "/corner/cells.spice")
    bits = np.array([0, 1, 0, 1])
    deck = integrator_deck("/corner/header.spice", "/corner/cells.spice", bits, 1.9, "/x.data",
                           set_vdd=True).splitlines()
    assert deck.index(".param vdd=1.9") > deck.index(".include /corner/header.spice")
    # the controller's logic levels follow the supply of the run
    assert any(line.startswith("vint_rst ") and "pwl(0.0n 1.9 " in line for line in deck)


def test_bench_without_its_corner_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "supply.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "supply:" in result.stderr

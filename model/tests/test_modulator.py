import numpy as np
import pytest

from mastif_model import BlockFigures, charge_balance_mu, run_bitstream


def test_mu_known_answer():
    # 16 x 41.6 mV against 650 mV
    assert charge_balance_mu(BlockFigures(vbe=0.650, dvbe=0.0416)) == pytest.approx(0.505929, abs=1e-6)


def test_mu_moves_the_right_way_with_each_input():
    base = charge_balance_mu(BlockFigures(vbe=0.650, dvbe=0.0416))
    assert charge_balance_mu(BlockFigures(vbe=0.650, dvbe=0.0450)) > base
    assert charge_balance_mu(BlockFigures(vbe=0.700, dvbe=0.0416)) < base
    assert charge_balance_mu(BlockFigures(vbe=0.650, dvbe=0.0416, gain_dvbe=1.02)) > base
    assert charge_balance_mu(BlockFigures(vbe=0.650, dvbe=0.0416, gain_vbe=1.02)) < base
    # a positive offset charge adds to every cycle, so it acts like more dVBE
    assert charge_balance_mu(BlockFigures(vbe=0.650, dvbe=0.0416, offset=1e-3)) > base


def test_gains_known_answer():
    # 16 x 41.6 mV x 1.02 against 650 mV x 0.99
    figures = BlockFigures(vbe=0.650, dvbe=0.0416, gain_dvbe=1.02, gain_vbe=0.99)
    assert charge_balance_mu(figures) == pytest.approx(0.678912 / (0.678912 + 0.6435), abs=1e-6)


def test_bitstream_density_converges_to_charge_balance():
    figures = BlockFigures(vbe=0.700, dvbe=0.0219, gain_dvbe=1.02, gain_vbe=0.99)
    bits, state = run_bitstream(figures, 4096)
    assert bits[0] == 0
    assert abs(bits.mean() - charge_balance_mu(figures)) < 2 / 4096
    assert -figures.vbe <= state <= 16 * figures.dvbe


def test_first_cycle_is_dvbe_even_with_positive_state():
    bits, _ = run_bitstream(BlockFigures(vbe=0.650, dvbe=0.0416), 3, state=5.0)
    assert list(bits[:2]) == [0, 1]


@pytest.mark.parametrize("kwargs", [
    dict(vbe=float("nan"), dvbe=0.04),
    dict(vbe=0.65, dvbe=-0.04),
    dict(vbe=0.0, dvbe=0.04),
    dict(vbe=0.65, dvbe=0.04, leak=0.5),
    dict(vbe=0.65, dvbe=0.04, gain_dvbe=2.0),
])
def test_garbled_figures_fail(kwargs):
    with pytest.raises(ValueError):
        BlockFigures(**kwargs)


def test_no_cycles_fails():
    with pytest.raises(ValueError):
        run_bitstream(BlockFigures(vbe=0.65, dvbe=0.04), 0)


def test_readout_known_answers():
    from mastif_model import Readout, temperature
    from mastif_model.fixed_readout import MU0
    line = Readout(0.5, (640.0,))
    assert temperature(0.5, line) == pytest.approx(30.0)
    assert temperature(0.25, line) == pytest.approx(-130.0)
    assert temperature(0.25, line, -0.07) == pytest.approx(-130.07)
    assert temperature(0.6, Readout(0.5, (600.0, 100.0, -1000.0))) == pytest.approx(90.0)
    assert temperature(MU0) == pytest.approx(30.0, abs=1e-12)
    # mu near 0.40 reads cold and near 0.62 hot
    assert -45.0 < temperature(0.40) < -35.0 and 95.0 < temperature(0.62) < 105.0
    with pytest.raises(ValueError):
        temperature(1.2)

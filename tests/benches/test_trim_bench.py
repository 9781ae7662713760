"""The trim bench's choice of the number of conversions and its code step, on known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))

from mastif_model.figures import thermal_voltage  # noqa: E402
from readout_line import TRIM_SCALES, equations_front_end  # noqa: E402
from trim import code_step_v, fewest_conversions  # noqa: E402


def rates(shares):
    return [dict(conversions=count, exact=share) for count, share in shares.items()]


def test_fewest_conversions_from_which_on_every_count_holds():
    assert fewest_conversions(rates({1: 0.74, 4: 0.95, 16: 0.991, 64: 0.995})) == 16
    # a dip at 32 moves the answer past it, and the order of the list does not matter
    assert fewest_conversions(rates({64: 0.995, 16: 0.991, 32: 0.989, 1: 0.74})) == 64
    assert fewest_conversions(rates({1: 0.5, 2: 0.9})) is None
    mixed = [dict(conversions=1, exact=0.8, mean=0.995), dict(conversions=4, exact=0.9, mean=0.999)]
    assert fewest_conversions(mixed, key="mean") == 1
    assert fewest_conversions(mixed) is None


def test_code_step_of_the_kit_law():
    front_end, _, _ = equations_front_end()
    # each code scales the current by 1.035, which moves VBE by (kT/q) ln 1.035
    expected = float(thermal_voltage(30.0) * np.log(TRIM_SCALES[9] / TRIM_SCALES[8]))
    assert code_step_v(front_end) == pytest.approx(expected, rel=1e-3)

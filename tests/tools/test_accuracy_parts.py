"""Part files of make accuracy read back, and the one-temperature integrator cut built from them."""
import json

import numpy as np
import pytest

from accuracy_parts import load_part, mean_3sigma, shape_from_mean

TEMPERATURES = [-40, 30, 100]


def table(values):
    """An integrator table whose four gains carry values and whose eps is zero."""
    names = ["gain_dvbe_after_dvbe", "gain_dvbe_after_vbe", "gain_vbe_after_dvbe", "gain_vbe_after_vbe"]
    return dict(temperatures_c=list(TEMPERATURES), eps=[0.0, 0.0, 0.0], **{name: list(values) for name in names})


def test_shape_from_mean_known_answer_in_both_orders():
    first = table([1.000, 1.002, 1.010])    # 30 C at 1.002
    second = table([0.990, 0.998, 0.994])   # 30 C at 0.998
    # mean shape: -40 C at -0.005 from 30 C, 100 C at +0.002
    for order in ((first, second), (second, first)):
        shaped = shape_from_mean(list(order))
        by_30c = {round(t["gain_vbe_after_vbe"][1], 6): t["gain_vbe_after_vbe"] for t in shaped}
        assert by_30c[1.002] == pytest.approx([0.997, 1.002, 1.004], abs=1e-12)
        assert by_30c[0.998] == pytest.approx([0.993, 0.998, 1.000], abs=1e-12)


def test_shape_from_mean_of_one_table_is_that_table():
    own = table([1.001, 0.999, 1.003])
    (shaped,) = shape_from_mean([own])
    assert shaped["gain_dvbe_after_vbe"] == pytest.approx(own["gain_dvbe_after_vbe"], abs=1e-15)


def test_shape_from_mean_refuses_tables_without_30c_or_unequal():
    without = table([1.0, 1.0, 1.0])
    without["temperatures_c"] = [-40, 20, 100]
    with pytest.raises(ValueError):
        shape_from_mean([without])
    other = table([1.0, 1.0, 1.0])
    del other["eps"]
    with pytest.raises(ValueError):
        shape_from_mean([table([1.0, 1.0, 1.0]), other])
    with pytest.raises(ValueError):
        shape_from_mean([])


def test_load_part_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(OSError):
        load_part(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"temperatures_c": [-40, -5,')
    with pytest.raises(ValueError):
        load_part(garbled)
    short = tmp_path / "short.json"
    short.write_text(json.dumps(dict(temperatures_c=[-40, -5, 30, 65, 100])))
    with pytest.raises(ValueError):
        load_part(short)


def test_load_part_reads_a_whole_part(tmp_path):
    vbe = np.full((16, 5, 12), 0.6).tolist()
    dvbe = np.full((16, 5, 12), 0.06).tolist()
    path = tmp_path / "part.json"
    path.write_text(json.dumps(dict(temperatures_c=[-40, -5, 30, 65, 100], vbe=vbe, dvbe=dvbe,
                                    integrator=table([1.0, 1.0, 1.0]), weights=[1.0] * 16)))
    front_end, integrator, weights = load_part(path)
    assert front_end.vbe.shape == (16, 5, 12)
    assert integrator["gain_vbe_after_vbe"] == [1.0, 1.0, 1.0]
    assert weights.shape == (16,)


def test_mean_3sigma_takes_the_sample_deviation():
    assert mean_3sigma([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert mean_3sigma([3.0, 1.0, 2.0]) == pytest.approx(5.0)
    assert mean_3sigma([0.5, 0.5]) == pytest.approx(0.5)

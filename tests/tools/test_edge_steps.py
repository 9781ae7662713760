import pytest

from edge_steps import comb_times, deck


def test_known_comb():
    times = comb_times([(40e-9, 41e-9), (520e-9, 521e-9)], 0.5e-9, 1e-6)
    assert [round(time * 1e10) for time in times] == [400, 405, 410, 5200, 5205, 5210]
    text = deck([(40e-9, 41e-9)], 0.5e-9, 1e-6)
    assert text.startswith("vedge_steps edge_steps 0 pwl(0 0\n+ 40.000n 0 40.500n 0 41.000n 0 1000.000n 0")
    assert text.rstrip().endswith(") r=0")


@pytest.mark.parametrize("windows, spacing", [
    ([(50e-9, 40e-9)], 0.5e-9),
    ([(40e-9, 60e-9), (50e-9, 70e-9)], 0.5e-9),
    ([(40e-9, 1.2e-6)], 0.5e-9),
    ([(40e-9, 60e-9)], 0),
])
def test_bad_windows_fail(windows, spacing):
    with pytest.raises(ValueError):
        comb_times(windows, spacing, 1e-6)

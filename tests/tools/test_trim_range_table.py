"""Trim codes from the trim-range bench's mu at 30 C."""
import pytest

from trim_range_table import corner_rows, fractional_code, picked_code, read_mu

MU = [0.52 - 0.001 * code for code in range(16)]


def write_log(path, values, extra=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"mu30_code{code} = {value:.6f}\n" for code, value in values) + extra)
    return path


def test_fractional_and_picked_code_known_answer():
    assert fractional_code(MU, 0.5125) == pytest.approx(7.5)
    assert fractional_code(MU, 0.5181) == pytest.approx(1.9)
    assert picked_code(MU, 0.5181) == 2
    # equally near two codes (exact in binary): the lower
    assert picked_code([1 - 0.25 * code for code in range(16)], 1 - 0.25 * 7.5) == 7


def test_fractional_code_beyond_the_ends():
    assert fractional_code(MU, 0.5215) == pytest.approx(-1.5)
    assert fractional_code(MU, 0.5030) == pytest.approx(17.0)


def test_read_mu_refuses_missing_repeated_and_rising(tmp_path):
    whole = list(enumerate(MU))
    assert read_mu(write_log(tmp_path / "a.log", whole, "other = 1\n")) == pytest.approx(MU)
    with pytest.raises(ValueError):
        read_mu(write_log(tmp_path / "b.log", whole[:-1]))
    with pytest.raises(ValueError):
        read_mu(write_log(tmp_path / "c.log", whole + [(3, 0.517)]))
    with pytest.raises(ValueError):
        read_mu(write_log(tmp_path / "d.log", list(enumerate(reversed(MU)))))
    with pytest.raises(OSError):
        read_mu(tmp_path / "none.log")


def test_corner_rows_in_both_orders(tmp_path):
    low = [(code, value + 0.004) for code, value in enumerate(MU)]
    high = [(code, value - 0.004) for code, value in enumerate(MU)]
    for first, second in ((low, high), (high, low)):
        run = tmp_path / f"run{first is low}"
        write_log(run / "spec" / "trim_range" / "part_1" / "command.log", first)
        write_log(run / "spec" / "trim_range" / "part_2" / "command.log", second)
        codes = sorted(code for _, code, _ in corner_rows(run, 0.5124))
        assert codes == [4, 12]
    with pytest.raises(ValueError):
        corner_rows(tmp_path / "empty", 0.5125)

import os
import shutil

import pytest

import sweep_table

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "sweep_table")
RATIO = {"name": "ratio", "min": 4.9975, "max": 5.0025}
MU_ERROR = {"name": "function", "max": 0.001}
PHASE_MARGIN = {"name": "ota_stability", "min": 60.0}


def case(name):
    return os.path.join(CASES, name)


def test_values_known_answer():
    rows = sweep_table.read_values(case("values.csv"))
    assert rows[0] == ("startup", "fast_hot_1v7", -0.25, "%", "schematic")
    assert [row[2] for row in rows[1:]] == [5.001, 4.998]
    assert rows[2][1] == "fast_hot_1v7 sample 2"


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep_table.read_values(str(tmp_path / "values.csv"))


def test_values_garbled_line_fails():
    with pytest.raises(ValueError, match=":3:"):
        sweep_table.read_values(case("values_garbled.csv"))


def test_values_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstartup,fast_hot_1v7,-0.25\n")
    with pytest.raises(ValueError, match="fields"):
        sweep_table.read_values(str(path))


@pytest.mark.parametrize("row, values, expected", [
    (RATIO, [5.001, 4.998], 4.998),
    (RATIO, [4.998, 5.001], 4.998),
    (RATIO, [5.0001, 5.0024], 5.0024),
    (RATIO, [5.0024, 5.0001], 5.0024),
    (MU_ERROR, [0.0002, 0.0009], 0.0009),
    (MU_ERROR, [0.0009, 0.0002], 0.0009),
    (PHASE_MARGIN, [75.0, 62.0], 62.0),
    (PHASE_MARGIN, [62.0, 75.0], 62.0),
])
def test_worst_in_both_orders(row, values, expected):
    assert sweep_table.worst(values, row) == expected


def test_worst_needs_a_bound_and_values():
    with pytest.raises(ValueError):
        sweep_table.worst([1.0, 2.0], {"name": "gain"})
    with pytest.raises(ValueError):
        sweep_table.worst([], RATIO)


def test_printed_figures():
    figures = sweep_table.printed_figures(case("run.log"))
    assert figures == {"err_ramp_pct": -0.25, "t_settle_us": 1.5, "bias_error_pct": -0.25}


def make_runs(root):
    crossings = root / "crossings"
    where = crossings / "startup.fast_hot_1v7" / "spec" / "startup" / "fast_hot_1v7"
    where.mkdir(parents=True)
    spec = where.parent.parent
    shutil.copy(case("values.csv"), spec / "values.csv")
    shutil.copy(case("table.md"), spec / "table.md")
    shutil.copy(case("run.log"), where / "run.log")
    shutil.copy(case("startup.status"), crossings / "startup.fast_hot_1v7.status")
    shutil.copy(case("comparator.status"), crossings / "comparator.fast_hot_1v7.status")
    shutil.copy(case("comparator.log"), crossings / "comparator.fast_hot_1v7.log")
    return crossings


def arguments(root, crossings):
    return ["--config", case("crossings.toml"), "--crossings", str(crossings),
            "--mismatch", str(root / "mismatch"), "--corners", "fast_hot_1v7",
            "--crossing-benches", "startup comparator", "--mismatch-benches", "comparator",
            "--output", str(root / "crossings.rst")]


def test_document_records_crash_and_partial(tmp_path):
    crossings = make_runs(tmp_path)
    assert sweep_table.main(arguments(tmp_path, crossings)) == 0
    text = (tmp_path / "crossings.rst").read_text()
    assert "Partial run" in text
    assert "0123456789ab" in text
    startup = next(line for line in text.splitlines() if "| bias_error_pct" in line)
    assert "-0.25" in startup and "-2 to 2 %" in startup
    comparator = next(line for line in text.splitlines() if line.startswith("| comparator") and "fast" not in line)
    assert "crashed (exit 2)" in comparator


def test_document_fails_on_missing_values_after_a_clean_exit(tmp_path):
    crossings = make_runs(tmp_path)
    os.remove(crossings / "startup.fast_hot_1v7" / "spec" / "values.csv")
    assert sweep_table.main(arguments(tmp_path, crossings)) == 1


def test_document_fails_on_garbled_values(tmp_path):
    crossings = make_runs(tmp_path)
    shutil.copy(case("values_garbled.csv"), crossings / "startup.fast_hot_1v7" / "spec" / "values.csv")
    assert sweep_table.main(arguments(tmp_path, crossings)) == 1


def test_document_marks_a_missed_row(tmp_path):
    crossings = make_runs(tmp_path)
    shutil.copy(case("table_missed.md"), crossings / "startup.fast_hot_1v7" / "spec" / "table.md")
    assert sweep_table.main(arguments(tmp_path, crossings)) == 0
    text = (tmp_path / "crossings.rst").read_text()
    startup = next(line for line in text.splitlines() if "| bias_error_pct" in line)
    assert "MISSED" in startup
    settle = next(line for line in text.splitlines() if "| t_settle_us" in line)
    assert "MISSED" not in settle


def test_table_cell_with_escaped_bar(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| run: \\|mu - model mu\\| | at most 0.001 | 4e-05 |  | typical | 4e-05 | 4e-05 | met |\n")
    table = sweep_table.read_table(path)
    assert list(table) == ["run: |mu - model mu|"]
    assert table["run: |mu - model mu|"]["Worst"] == "4e-05"

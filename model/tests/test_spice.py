import os
import stat

import numpy as np
import pytest

from mastif_model.spice import printed_values, read_wrdata, run_ngspice, shim_reversals

LOG = """
Error: time reversal (1.3526647e-05->1.352661259e-05) in Icarus Shim VPI!
Instance: a.xdut.xctrl.acontrollerError: time reversal (3.0e-05->2.99999e-05) in Icarus Shim VPI!
mu = 0.5
Error: time reversal (2.000000100e-05->2.0000000e-05) in Icarus Shim VPI!
"""


def test_shim_reversals_known_answer():
    count, largest = shim_reversals(LOG)
    assert count == 3
    assert largest == pytest.approx(1e-10, rel=1e-3)


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    return str(tmp_path / "deck.sp"), str(tmp_path / "deck.log")


def test_run_tolerates_small_reversals_only(tmp_path, monkeypatch):
    deck, log = fake_ngspice(tmp_path, monkeypatch, LOG)
    assert "mu = 0.5" in run_ngspice(deck, log, timeout_s=10)
    deck, log = fake_ngspice(tmp_path, monkeypatch,
                             "Error: time reversal (2.0e-05->1.9e-05) in Icarus Shim VPI!")
    with pytest.raises(RuntimeError):
        run_ngspice(deck, log, timeout_s=10)


@pytest.mark.parametrize("output, code", [
    ("Error: unknown subckt: xdut", 0),
    ("all fine", 1),
    ("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted", 0),
])
def test_run_fails_on_errors(tmp_path, monkeypatch, output, code):
    deck, log = fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(RuntimeError):
        run_ngspice(deck, log, timeout_s=10)


def test_printed_values():
    text = "vbe_small = 6.61e-01\ndvbe = 0.0421\n"
    assert printed_values(text, ["vbe_small", "dvbe"]) == {"vbe_small": 0.661, "dvbe": 0.0421}
    with pytest.raises(ValueError):
        printed_values(text, ["ratio_vbe"])
    with pytest.raises(ValueError):
        printed_values(text + "dvbe = 0.05\n", ["dvbe"])


def test_read_wrdata(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    path = tmp_path / "w.data"
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    read_time, (first, second) = read_wrdata(path, 2)
    assert np.allclose(first, 2 * time) and np.allclose(second, 3 * time)
    with pytest.raises(ValueError):
        read_wrdata(path, 3)
    np.savetxt(path, np.column_stack([time, time, time + 1e-9, time]))
    with pytest.raises(ValueError):
        read_wrdata(path, 2)


def test_read_wrdata_printed_instant_twice(tmp_path):
    # a breakpoint and the step after it print as one instant: the later row stays
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    values = np.array([0.0, 1.0, 5.0, 7.0])
    path = tmp_path / "w.data"
    np.savetxt(path, np.column_stack([time, values]))
    read_time, (read,) = read_wrdata(path, 1)
    assert np.array_equal(read_time, [0.0, 1e-9, 2e-9])
    assert np.array_equal(read, [0.0, 5.0, 7.0])
    # time that goes back is garbled
    np.savetxt(path, np.column_stack([[0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]]))
    with pytest.raises(ValueError):
        read_wrdata(path, 1)

import re

import pytest

from switch_leakage import add_probes, on_switches, read_currents, worst_leakage

PARAMS = "ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"


def netlist(skip=None, extra=""):
    lines = [".subckt units vdd vss vpb vpc sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb"]
    number = 0
    for unit in range(6):
        for side, emitter in (("a", "ea"), ("b", "eb")):
            if skip == (side, unit):
                continue
            # drain and source come out of extraction in either order
            if unit % 2:
                lines.append(f"X{number} c{unit} g{side}{unit} {emitter} c{unit} sky130_fd_pr__pfet_01v8_lvt {PARAMS}")
            else:
                lines.append(f"X{number} {emitter} g{side}{unit} c{unit} c{unit} sky130_fd_pr__pfet_01v8_lvt {PARAMS}")
            number += 1
    lines.append("X40 c0 vpc s0 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2")
    lines.append(extra)
    lines.append(".ends units")
    lines.append(".subckt pnp_pair ea eb vss")
    lines.append("X0 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40")
    lines.append(".ends pnp_pair")
    return "\n".join(lines) + "\n"


def test_every_switch_gets_its_probe():
    text = add_probes(netlist())
    body = text.split(".ends units")[0]
    for unit in range(6):
        for side, emitter in (("a", "ea"), ("b", "eb")):
            assert f"vleak_{side}{unit} leak_{side}{unit} {emitter} 0" in body
            assert f" leak_{side}{unit} " in body.split("vleak_")[0]
    # the emitter itself no longer touches a switch, and the cascode is untouched
    assert "X40 c0 vpc s0 vdd" in text
    assert "X0 vss vss ea" in text.split(".ends units")[1]


def test_missing_or_doubled_switch_fails():
    with pytest.raises(ValueError, match="b3"):
        add_probes(netlist(skip=("b", 3)))
    doubled = f"X99 ea ga2 c2 c2 sky130_fd_pr__pfet_01v8_lvt {PARAMS}"
    with pytest.raises(ValueError, match="two switches"):
        add_probes(netlist(extra=doubled))


def test_pointed_unit_goes_to_the_small_emitter():
    assert on_switches(0, 2) == {("b", 0), ("b", 1), ("a", 2), ("b", 3), ("b", 4), ("b", 5)}
    assert on_switches(1, 2) == {("a", 0), ("a", 1), ("b", 2), ("a", 3), ("a", 4), ("a", 5)}


def log(unit=1.4e-6, leaks=None):
    """A printout with unit current on the on switches and small leaks on the others."""
    lines = []
    for role in (0, 1):
        for pointer in range(6):
            on = on_switches(role, pointer)
            for side in "ab":
                for number in range(6):
                    if (side, number) in on:
                        value = unit
                    else:
                        value = (leaks or {}).get((role, pointer, side, number), 1e-13)
                    lines.append(f"current {role} {pointer} {side}{number} = {value:.6E}")
    return "\n".join(lines)


def test_known_leak_in_either_direction():
    for sign in (1, -1):
        leaks = {(0, 3, "a", 1): sign * 70e-12, (1, 0, "b", 4): sign * 35e-12}
        percent, leak, unit = worst_leakage(read_currents(log(leaks=leaks)))
        assert percent == pytest.approx(0.005, rel=1e-4)
        assert leak == pytest.approx(70e-12, rel=1e-4)
        assert unit == pytest.approx(1.4e-6, rel=1e-4)


def test_worst_state_wins_in_either_order():
    first = {(0, 0, "a", 4): 20e-12, (1, 5, "a", 5): 40e-12}
    second = {(0, 0, "a", 4): 40e-12, (1, 5, "a", 5): 20e-12}
    for leaks in (first, second):
        percent, _, _ = worst_leakage(read_currents(log(leaks=leaks)))
        assert percent == pytest.approx(100 * 40e-12 / 1.4e-6, rel=1e-4)


def test_swapped_roles_read_as_full_leakage():
    swapped = log().replace("current 0 ", "current x ").replace("current 1 ", "current 0 ").replace(
        "current x ", "current 1 ")
    percent, _, _ = worst_leakage(read_currents(swapped))
    assert percent > 50


def test_missing_or_garbled_printout_fails():
    text = log()
    with pytest.raises(ValueError):
        read_currents("\n".join(line for line in text.splitlines() if not line.startswith("current 1 4 ")))
    with pytest.raises(ValueError):
        read_currents(text.replace("current 0 2 b5 = ", "current 0 2 b5 = nan?"))
    with pytest.raises(ValueError):
        read_currents(re.sub(r"current 1 1 a2 = \S+", "current 1 1 a2 = nan", text))
    with pytest.raises(ValueError):
        read_currents("")

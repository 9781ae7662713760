import os
import re


from cosim_wrapper import CONTROL, INPUTS, RESULT, wrapper


def lists(text, instance):
    line = next(line for line in text.splitlines() if line.startswith(instance + " "))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_most_significant_bit_first():
    text = wrapper("/tmp/x.vvp")
    inputs, outputs = lists(text, "acontroller")
    # the shim reads each port from its top bit down
    assert inputs[0] == "p1_digital" and inputs[-1] == "clk_digital"
    assert outputs[0] == "vsel15_digital" and outputs[len(CONTROL) - 1] == "gck_digital"
    assert outputs[len(CONTROL)] == "ready_digital" and outputs[-1] == "count0_digital"
    assert len(inputs) == len(INPUTS) and len(outputs) == len(CONTROL) + len(RESULT)


def test_every_pin_has_a_kit_cell():
    text = wrapper("/tmp/x.vvp")
    for name in INPUTS:
        assert re.search(rf"^xin_{name} {name} .* sky130_fd_sc_hd__buf_1$", text, flags=re.M)
    for name in CONTROL + RESULT:
        assert re.search(rf"^xout_{name} {name}_bridge .* {name} sky130_fd_sc_hd__buf_2$", text, flags=re.M)
    assert len(CONTROL) <= 32 and len(RESULT) <= 32


def test_input_bridge_has_no_unknown_band():
    # a band between the thresholds makes x, and 0 to x to 1 clocks a flip-flop twice
    text = wrapper("/tmp/x.vvp")
    low = re.search(r"adc_bridge\(in_low=\{([^}]*)\}", text).group(1)
    high = re.search(r"in_high=\{([^}]*)\}", text).group(1)
    assert low == high == "0.5*vdd"

import re

import pytest

from benches import fine_lines, loop

VDD = 1.8
CONTROL = ["band3", "band2", "band1", "band0", "div_n3", "div_n2", "div_n1", "div_n0", "div_rst", "dco_start_req",
           "dco_en", "tdc_en", "bias_en", "cal_en", "out_en", "lock", "lock_lost", "err_search", "err_cal"]


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    setup = {"vdd": VDD, "folder": tmp_path_factory.mktemp("deck")}
    return loop.transistor_deck(setup, 3, 1097, {"ring": 140, "low": 221, "high": 278}, 10, lambda cycle: 0.0)


def statement(deck, first):
    # one statement of the deck with its continuation lines joined
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return text


def test_analog_call_carries_the_lines_in_order(deck):
    nodes = statement(deck, "xa ").split()[1:-1]
    start = nodes.index("fine0")
    assert nodes[start:start + len(fine_lines.PINS)] == fine_lines.PINS
    assert nodes[start - 4:start] == ["band0", "band1", "band2", "band3"]
    assert len(nodes) == 105


def test_analog_call_names_no_parameter(deck):
    # ngspice turns a node past the hundredth token into an expression when it has a parameter's name
    nodes = statement(deck, "xa ").split()[1:-1]
    assert not {"vdd", "vdda"} & {node.lower() for node in nodes}
    assert nodes[-3:] == ["VDDA_ANALOG", "VDD_ANALOG", "0"]
    assert "vdd VDD_ANALOG 0 {vdd}" in deck.splitlines()
    assert "vdda VDDA_ANALOG 0 {vdda}" in deck.splitlines()


def test_logic_outputs_follow_the_wrapper(deck):
    outputs = re.findall(r"\[([^\]]*)\]", statement(deck, "acosim "))[1].split()
    assert outputs == [f"{name}_d" for name in fine_lines.PINS + CONTROL]


def test_every_line_goes_through_its_pin_resistor(deck):
    lines = deck.splitlines()
    for name in fine_lines.PINS:
        assert f"r{name}_pin {name}_logic {name} 2k" in lines
    bridged = re.findall(r"\[([^\]]*)\]", statement(deck, "aout "))[1].split()
    assert bridged[:len(fine_lines.PINS)] == [f"{name}_logic" for name in fine_lines.PINS]


def probe_value(deck, levels):
    expression = statement(deck, "bfine_code ").split(" v = ", 1)[1]
    expression = re.sub(r"v\((\w+)\)", lambda match: repr(levels[match[1]] * VDD), expression)
    return eval(expression)


@pytest.mark.parametrize("code", [0, 1, 63, 64, 65, 1023, 1024, 1097, 1984, 2047])
def test_fine_code_probe(deck, code):
    assert probe_value(deck, fine_lines.levels(code)) == pytest.approx(code, abs=1e-9)


def test_fine_code_probe_weighs_segments_not_complements(deck):
    levels = fine_lines.levels(1097)
    levels["seg1_b"] = 1
    levels["fine0_b"] = 1
    assert probe_value(deck, levels) == pytest.approx(1097, abs=1e-9)
    levels["seg18"] = 1
    assert probe_value(deck, levels) == pytest.approx(1097 + 64, abs=1e-9)

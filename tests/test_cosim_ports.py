"""Port order of the co-simulated logic against rtl/livarix_cosim.sv."""

import re

import pytest

from livarix import chip

SOURCE = chip.ROOT / "rtl" / "livarix_cosim.sv"
TRIMS = (5, 40, 17, 62)


def ports(text):
    """(direction, name, width) of the module's ports in declaration order."""
    header = text[text.index("module livarix_cosim"):text.index(");")]
    found = re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header)
    assert found, "no port declarations found"
    return [(direction, name, int(high or 0) - int(low or 0) + 1) for direction, high, low, name in found]


def wiring(text):
    """Map (cosim port, bit) to (logic port, bit), from the instance and the en concatenation."""
    declared = {name: width for _, name, width in ports(text)}
    wired = {}
    for inner, outer, high, low in re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*(?:\[(\d+)(?::(\d+))?\])?\s*\)", text):
        if outer not in declared:
            continue
        if high:
            top, bottom = int(high), int(low if low else high)
        else:
            top, bottom = declared[outer] - 1, 0
        for bit in range(bottom, top + 1):
            wired[outer, bit] = (inner, bit - bottom)

    # en of the logic is split over en0 to en3, lowest first in the concatenation's last place
    parts, whole = re.search(r"assign\s*\{([^}]*)\}\s*=\s*(\w+)\s*;", text).groups()
    offset = 0
    for part in reversed([word.strip() for word in parts.split(",")]):
        for bit in range(declared[part]):
            wired[part, bit] = (whole, offset + bit)
        offset += declared[part]
    return wired


def output_node(signal, bit):
    if signal == "en":
        return f"en{bit // 31}_{bit % 31}"
    if signal == "dm":
        return f"dm{bit // 5}_{bit % 5}"
    if signal in ("sign", "tx"):
        return f"{signal}{bit}"
    if signal == "trim":
        return f"trim{bit // 6}_{bit % 6}"
    if signal == "trim_out":
        return f"trim_out{bit}"
    return {"join_closed": "join"}.get(signal, signal)


def input_node(signal, bit):
    if signal == "lclk":
        return f"lclk{bit}"
    if signal == "trim_ext":
        return "vdd"
    if signal == "trim_in":
        return "vdd" if TRIMS[bit // 6] >> (bit % 6) & 1 else "0"
    return signal


def vectors(line):
    return [part.split() for part in re.findall(r"\[([^\]]*)\]", line)]


@pytest.fixture(scope="module")
def source():
    return SOURCE.read_text()


@pytest.fixture(scope="module")
def deck_lines():
    text = chip.deck("port order", vdd=1.2, stimulus=["vrf pin 0 0"], saves=["v(pin)"], stop=2e-9, data="run.txt",
                     vvp="logic.vvp", header="header.spice", netlist="cells.spice", trims=TRIMS, trim_ext=1)
    return {line.split()[0]: line for line in text.splitlines() if line.split()}


def test_no_port_is_wider_than_32_bits(source):
    assert all(width <= 32 for _, _, width in ports(source))
    assert [direction for direction, _, _ in ports(source)].count("input") == 1


def test_logic_outputs_follow_the_declarations(source):
    wired = wiring(source)
    expected = [output_node(*wired[name, bit]) for direction, name, width in ports(source) if direction == "output"
                for bit in reversed(range(width))]
    assert chip.logic_outputs() == expected


def test_deck_lists_the_outputs_in_that_order(deck_lines):
    logic_in, logic_out = vectors(deck_lines["alogic"])
    assert logic_out == [f"do_{node}" for node in chip.logic_outputs()]
    digital, nodes = vectors(deck_lines["aout"])
    assert all(name == f"do_{node}" for name, node in zip(digital, nodes))


def test_deck_drives_each_input_bit(source, deck_lines):
    wired = wiring(source)
    (name, width), = [(name, width) for direction, name, width in ports(source) if direction == "input"]
    analog, digital = vectors(deck_lines["ain"])
    driver = dict(zip(digital, analog))
    logic_in, _ = vectors(deck_lines["alogic"])
    assert len(logic_in) == width

    # d_cosim lists each vector from its highest bit down
    for position, digital_name in enumerate(logic_in):
        bit = width - 1 - position
        assert driver[digital_name] == input_node(*wired[name, bit]), f"{name}[{bit}]"

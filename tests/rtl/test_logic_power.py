"""Tests of the logic power bench."""

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("logic_power", ROOT / "bench" / "logic_power.py")
logic_power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_power)


REPORT = """Group                   Internal   Switching     Leakage       Total
                           Power       Power       Power       Power (Watts)
--------------------------------------------------------------------
Sequential           1.60599e-02 1.85042e-03 1.15512e-07 1.79105e-02  83.3%
--------------------------------------------------------------------
Total                1.86244e-02 2.88865e-03 2.74382e-07 2.15134e-02 100.0%
"""

STATISTICS = """15. Printing statistics.
      989 2.1E+04 cells
       38  275.789   sg13g2_buf_1
      211 1.03E+04   sg13g2_dfrbpq_1
        2   60.100   sg13g2_sdfrbpq_1
"""


def lut_codes(path):
    return [int(line, 16) for line in path.read_text().splitlines() if not line.startswith("//")]


def output_transitions_per_ns(codes):
    """Transitions of en, dm and sign per ns, all four lanes, from the LUT alone."""
    total = 0
    for lane in range(4):
        sequence = [codes[4 * i + lane] for i in range(32)]
        for now, following in zip(sequence, sequence[1:] + sequence[:1]):
            total += abs((now & 31) - (following & 31))
            total += bin((now ^ following) & 31).count("1")
            total += (now ^ following) >> 5
    return total / 32


def test_total_is_read_in_milliwatts():
    assert logic_power.total_power_mw(REPORT) == pytest.approx(21.5134)


def test_missing_total_fails():
    with pytest.raises(logic_power.ToolError):
        logic_power.total_power_mw(REPORT.replace("Total ", "Totl "))


def test_annotation_summary():
    assert logic_power.annotation("vcd          5150\nunannotated     3\n") == (5150, 3)
    with pytest.raises(logic_power.ToolError):
        logic_power.annotation("Annotated 5150 pin activities.\n")


def test_cell_and_flop_counts():
    log = "5.27. Printing statistics.\n     2103 cells\n" + STATISTICS
    assert logic_power.cell_counts(log) == (989, 213)
    with pytest.raises(logic_power.ToolError):
        logic_power.cell_counts("no statistics here")


def test_lane_clock_phases():
    script = logic_power.power_script("cells.lib", "netlist.v", "activity.vcd", 0.02)
    # lclk[k] rises with ph[k], k quarters into the cycle
    for lane, rise in {0: 0.0, 1: 0.25, 2: 0.5, 3: 0.75}.items():
        assert re.search(rf"-waveform {{{rise} {rise + 0.5}}} \[get_ports {{lclk\[{lane}\]}}\]", script)


def test_output_load_power_matches_the_lut(tmp_path, capsys):
    # Raise every output load by 100 fF: the power must rise by 0.5 C V^2 per output transition,
    # with the transitions counted from the LUT.
    powers = []
    for load_ff, folder in ((20.0, "light"), (120.0, "heavy")):
        assert logic_power.main([str(CASES / "lut_lo7.hex"), str(tmp_path / folder), "--load-ff", str(load_ff)]) == 0
        powers.append(float(re.findall(r"^logic_power_mw = (\S+)$", capsys.readouterr().out, re.MULTILINE)[-1]))
    expected = 0.5 * 100e-15 * 1.2 ** 2 * output_transitions_per_ns(lut_codes(CASES / "lut_lo7.hex")) * 1e9 * 1e3
    assert powers[1] - powers[0] == pytest.approx(expected, rel=0.03)


def test_static_table_draws_less_than_the_sine(tmp_path, capsys):
    powers = {}
    for name in ("lut_lo7.hex", "lut_plus31.hex"):
        assert logic_power.main([str(CASES / name), str(tmp_path / name)]) == 0
        powers[name] = float(re.findall(r"^logic_power_mw = (\S+)$", capsys.readouterr().out, re.MULTILINE)[-1])
    assert powers["lut_lo7.hex"] > powers["lut_plus31.hex"] + 2.0


def test_gated_clocks_come_from_kit_gates(tmp_path):
    # Every flop must be clocked by a lane clock or by a kit clock gate on a lane clock, and the
    # netlist must hold no latch or logic gate in a clock path.
    assert logic_power.main([str(CASES / "lut_lo7.hex"), str(tmp_path / "gates")]) == 0
    netlist = (tmp_path / "gates" / "logic_netlist.v").read_text()
    cells = []
    for kind, body in re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\((.*?)\);", netlist, re.MULTILINE | re.DOTALL):
        cells.append((kind, {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}))
    lane_clocks = {f"lclk[{lane}]" for lane in range(4)}
    gates = [pins for kind, pins in cells if kind == "sg13g2_lgcp_1"]
    flops = [pins for kind, pins in cells if kind.startswith(("sg13g2_df", "sg13g2_sdf"))]
    assert gates and flops
    assert all(pins["CLK"] in lane_clocks for pins in gates)
    assert all(pins["CLK"] in lane_clocks | {gate["GCLK"] for gate in gates} for pins in flops)
    assert not [kind for kind, _ in cells if kind.startswith(("sg13g2_dl", "sg13g2_slgcp"))]


def test_missing_or_short_lut_fails(tmp_path):
    assert logic_power.main([str(tmp_path / "absent.hex"), str(tmp_path / "absent")]) == 1
    short = tmp_path / "short.hex"
    short.write_text("\n".join(["1f"] * 100) + "\n")
    assert logic_power.main([str(short), str(tmp_path / "short")]) == 1

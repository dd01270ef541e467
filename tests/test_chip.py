"""Whole-circuit deck control and ngspice progress."""

import re

import pytest

from livarix import chip


def test_transient_runs_in_pieces():
    assert chip.transient(20e-12, 5e-9, 2e-9) == [
        "stop when time > 2e-09", "tran 2e-11 5e-09",
        "echo simulated 2 ns of 5 ns", "delete all", "stop when time > 4e-09", "resume",
        "echo simulated 4 ns of 5 ns", "delete all", "resume",
        "echo simulated 5 ns of 5 ns"]


def test_transient_of_the_mixer_length():
    lines = chip.transient(20e-12, 54e-9, 2e-9)
    echoed = [float(re.match(r"echo simulated (\S+) ns", line).group(1)) for line in lines if line.startswith("echo")]
    assert echoed == [2.0 * number for number in range(1, 28)]
    assert lines.count("tran 2e-11 5.4e-08") == 1
    # every stop that fired is deleted before the run resumes, and the last piece has none
    resumes = [number for number, line in enumerate(lines) if line == "resume"]
    assert len(resumes) == lines.count("delete all") == 26
    for number in resumes:
        assert "delete all" in lines[number - 2:number]
    assert lines[-3:] == ["delete all", "resume", "echo simulated 54 ns of 54 ns"]


def test_transient_shorter_than_a_piece():
    assert chip.transient(20e-12, 1.5e-9, 2e-9) == ["tran 2e-11 1.5e-09", "echo simulated 1.5 ns of 1.5 ns"]


def test_progress_lines_are_echoed_and_recognised():
    for line in chip.transient(20e-12, 9e-9, 2e-9):
        if line.startswith("echo "):
            assert chip.PROGRESS.match(line[5:])
    # a figure line must never look like progress, nor progress like a figure
    assert not chip.PROGRESS.match("cg_7_db = -7.89")
    assert "=" not in "simulated 2 ns of 54 ns"


def test_relay_keeps_the_log_and_passes_on_progress(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("LIVARIX_LOG", str(tmp_path / "bench.log"))
    output = ["Circuit: * Livarix\n", "simulated 2 ns of 54 ns\n", "Note: no compatibility mode\n",
              "simulated 4 ns of 54 ns\n"]
    chip._relay("lo7_p0", iter(output), (tmp_path / "lo7_p0.log").open("w"))
    assert (tmp_path / "lo7_p0.log").read_text() == "".join(output)
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["lo7_p0: simulated 2 ns of 54 ns", "lo7_p0: simulated 4 ns of 54 ns"]
    assert (tmp_path / "bench.log").read_text().splitlines() == printed


def test_deck_feeds_both_supplies_and_runs_in_pieces():
    text = chip.deck("pieces", vdd=1.2, stimulus=["vrf pin 0 0"], saves=["v(pin)", "i(vsupclk)"], stop=5e-9,
                     data="run.txt", vvp="logic.vvp", header="header.spice", netlist="cells.spice")
    lines = text.splitlines()
    assert "vsup vdd 0 pwl(0 0 500p 1.2)" in lines
    assert "vsupclk vdd_clk 0 pwl(0 0 500p 1.2)" in lines
    control = lines[lines.index(".control"):]
    assert control[4:4 + 10] == chip.transient(5e-12, 5e-9, 2e-9)
    assert control.index("wrdata run.txt v(pin) i(vsupclk)") > control.index("echo simulated 5 ns of 5 ns")


def test_deck_steps_no_coarser_than_5_ps():
    # At 20 ps the samplers' 4 GHz clock lost windows at slow (doc/notes/mixer-time-step.md)
    text = chip.deck("step", vdd=1.08, stimulus=["vrf pin 0 0"], saves=["v(pin)"], stop=3e-9,
                     data="run.txt", vvp="logic.vvp", header="header.spice", netlist="cells.spice")
    steps = [float(line.split()[1]) for line in text.splitlines() if line.startswith("tran ")]
    assert steps == [5e-12]


def test_deck_names_the_logic_beside_its_run_folder():
    # ngspice lower-cases the d_cosim line, so /tmp/RunA/... would not be found
    text = chip.deck("path", vdd=1.2, stimulus=["vrf pin 0 0"], saves=["v(pin)"], stop=1e-9,
                     data="/tmp/RunA/mixer/lo7_p0.txt", vvp="/tmp/RunA/mixer/logic_lo7/logic.vvp",
                     header="header.spice", netlist="cells.spice")
    assert 'sim_args=["logic_lo7/logic.vvp"]' in text
    with pytest.raises(chip.MeasureError):
        chip.deck("path", vdd=1.2, stimulus=["vrf pin 0 0"], saves=["v(pin)"], stop=1e-9,
                  data="/tmp/RunA/lo7_p0.txt", vvp="/tmp/RunA/Logic/logic.vvp",
                  header="header.spice", netlist="cells.spice")


def test_environment_needs_the_signoff_start_up_file(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(chip.MeasureError):
        chip.environment()

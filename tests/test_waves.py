"""Known answers for the readers of ngspice tables and bench logs."""

import pytest

from livarix import waves
from livarix.measure import MeasureError

TABLE = """time v(pin) i(vsup)
 0.00000000e+00  0.00000000e+00 -1.00000000e-03
 1.00000000e-11  2.50000000e-02 -2.00000000e-03
 2.00000000e-11  5.00000000e-02 -3.00000000e-03
 3.00000000e-11  2.50000000e-02 -4.00000000e-03
"""


def written(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# wrdata tables

def test_table_columns_by_name(tmp_path):
    table = waves.read_table(written(tmp_path, TABLE), ["i(vsup)", "V(PIN)"])
    assert list(table["time"]) == [0.0, 1e-11, 2e-11, 3e-11]
    assert list(table["V(PIN)"]) == [0.0, 0.025, 0.05, 0.025]
    assert list(table["i(vsup)"]) == [-1e-3, -2e-3, -3e-3, -4e-3]


def test_table_refuses_a_missing_column(tmp_path):
    # a column that is not there must not read as zeros
    with pytest.raises(MeasureError):
        waves.read_table(written(tmp_path, TABLE), ["v(pin)", "i(vsupclk)"])


def test_table_refuses_rows_shorter_than_the_header(tmp_path):
    lines = TABLE.splitlines()
    lines[2] = " 1.00000000e-11  2.50000000e-02"
    with pytest.raises(MeasureError):
        waves.read_table(written(tmp_path, "\n".join(lines) + "\n"), ["v(pin)"])
    lines = TABLE.splitlines()
    lines[0] = "time v(pin)"
    with pytest.raises(MeasureError):
        waves.read_table(written(tmp_path, "\n".join(lines) + "\n"), ["v(pin)"])


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "5.0e-02x", "5.0e-0.2", "--", "*"])
def test_table_refuses_garbled_numbers(tmp_path, word):
    text = TABLE.replace("5.00000000e-02", word)
    with pytest.raises(MeasureError):
        waves.read_table(written(tmp_path, text), ["v(pin)"])


def test_table_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "absent.txt", ["v(pin)"])
    with pytest.raises(MeasureError):
        waves.read_table(written(tmp_path, "\n".join(TABLE.splitlines()[:3]) + "\n"), ["v(pin)"])


# figures in a log

LOG = """mixer bench at corner tt, vdd 1.2 V
lo7_p0: simulated 2 ns of 54 ns
cg_7_db = -7.8912
logic_power_mw = 9.460
power_mw = 35.0200
"""


def test_figures_by_name(tmp_path):
    found = waves.read_figures(written(tmp_path, LOG, "bench.log"), ["power_mw", "cg_7_db"])
    assert found == {"power_mw": 35.02, "cg_7_db": -7.8912}


def test_figures_refuse_a_missing_name(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_figures(written(tmp_path, LOG, "bench.log"), ["cg_7_db", "cg_59_db"])
    with pytest.raises(MeasureError):
        waves.read_figures(tmp_path / "absent.log", ["cg_7_db"])


@pytest.mark.parametrize("value", ["nan", "inf", "none", "", "-7.9 dB"])
def test_figures_refuse_a_garbled_value(tmp_path, value):
    with pytest.raises(MeasureError):
        waves.read_figures(written(tmp_path, LOG.replace("-7.8912", value), "bench.log"), ["cg_7_db"])


def test_figures_refuse_a_name_printed_twice(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_figures(written(tmp_path, LOG + "cg_7_db = -7.5\n", "bench.log"), ["cg_7_db"])


# trim records

def test_records_keep_minus_zero(tmp_path):
    path = written(tmp_path, "# code trim vs vb\n-0 32 0.101 0.099\n+31 0 0.3 -0.1\n")
    assert waves.read_records(path) == [("-0", 32, 0.101, 0.099), ("+31", 0, 0.3, -0.1)]


def test_records_refuse_garbled_lines(tmp_path):
    for text in ("-0 32 0.101\n", "-0 32 0.1x 0.099\n", "-0 32 nan 0.099\n", "-0 32 0.101 inf\n", "-0 3.5 0.101 0.099\n",
                 "# nothing\n"):
        with pytest.raises(MeasureError):
            waves.read_records(written(tmp_path, text))
    with pytest.raises(MeasureError):
        waves.read_records(tmp_path / "absent.txt")


def test_post_script_exits_1_on_a_missing_figure(capsys):
    def main():
        raise MeasureError("no run at 50 % duty")
    with pytest.raises(SystemExit) as stop:
        waves.run_post(main)
    assert stop.value.code == 1 and "no run at 50 % duty" in capsys.readouterr().err
    waves.run_post(lambda: print("step_pct = 0.2"))
    assert "step_pct = 0.2" in capsys.readouterr().out

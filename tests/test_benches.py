"""Set-up of the mixer and S11 benches."""

import importlib.util
import math
import re
import sys

import numpy as np
import pytest

from livarix import chip
from livarix.measure import MeasureError


def bench(name):
    spec = importlib.util.spec_from_file_location(name, chip.ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mixer = bench("mixer")
s11 = bench("s11")


# mixer

def source_phase(lines):
    (line,) = [line for line in lines if line.startswith("vrf ")]
    words = re.search(r"sin\(([^)]*)\)", line).group(1).split()
    return float(words[1]), float(words[2]), float(words[5])


def test_mixer_sources_are_inverted():
    assert source_phase(mixer.stimulus(250e6, 0)) == (0.05, 250e6, 0.0)
    assert source_phase(mixer.stimulus(250e6, 180)) == (0.05, 250e6, 180.0)
    assert set(mixer.PHASES) == {0, 180}


def test_mixer_tones_and_window():
    assert mixer.rf_tone(7) == pytest.approx(250e6)
    assert mixer.rf_tone(59) == pytest.approx(1875e6)
    # the window holds whole periods of the IF and of each RF tone
    for freq in (mixer.IF, mixer.rf_tone(7), mixer.rf_tone(59)):
        periods = mixer.WINDOW * freq
        assert periods == pytest.approx(round(periods), abs=1e-9) and round(periods) >= 1


def test_mixer_check_needs_every_figure(tmp_path, capsys):
    log = tmp_path / "bench.log"
    lines = ["lo7_p0: simulated 2 ns of 54 ns"] + [f"{name} = {-1.5 - number}" for number, name in enumerate(mixer.FIGURES)]
    log.write_text("\n".join(lines) + "\n")
    mixer.check(log)
    assert "power_mw -9.5" in capsys.readouterr().out
    log.write_text("\n".join(line for line in lines if not line.startswith("power_mw")) + "\n")
    with pytest.raises(MeasureError):
        mixer.check(log)
    with pytest.raises(MeasureError):
        mixer.check(tmp_path / "absent.log")


# S11 tones

GHZ = 1e9


def test_s11_tones_reach_both_ends_of_the_row():
    freqs = sorted(tone * s11.BIN for tone in s11.TONE_BINS)
    assert freqs[0] <= 0.1 * GHZ and freqs[-1] >= 1.9 * GHZ
    assert 8 <= len(freqs) <= 12
    assert len(set(s11.TONE_BINS)) == len(s11.TONE_BINS)


def test_s11_tones_are_free_of_each_others_images():
    # a sampler at 1 GHz folds f to n GHz + f and n GHz - f, which covers the images about 4 GHz too
    freqs = [tone * s11.BIN for tone in s11.TONE_BINS]
    for tone in freqs:
        for other in freqs:
            for n in range(1, 5):
                for image in (n * GHZ - tone, n * GHZ + tone, tone - n * GHZ):
                    assert abs(abs(image) - other) > s11.BIN / 2, f"{tone / GHZ} GHz folds onto {other / GHZ} GHz"


def test_s11_window_holds_whole_periods_after_the_lanes_start():
    for tone in s11.TONE_BINS:
        periods = s11.WINDOW * tone * s11.BIN
        assert periods == pytest.approx(tone, abs=1e-9)
    # entry 3 is captured by 1.5 ns + 6.25 ns + 0.75 ns, and the window keeps 250 ps more
    assert s11.SETTLE >= 8.75e-9
    assert math.isclose(s11.BIN, 1 / s11.WINDOW)


# Clock generator duty bench

duty_post = bench("clkgen_duty_post")


def write_phases(folder, percent, order=(0, 1, 2, 3)):
    t = np.linspace(0, 8e-9, 8001)
    waves = np.zeros((4, t.size))
    for slot in range(33):
        ramp = np.clip((t - slot * 250e-12 + 15e-12) / 30e-12, 0, 1) * np.clip((slot * 250e-12 + 215e-12 - t) / 30e-12, 0, 1)
        waves[order[slot % 4]] = np.maximum(waves[order[slot % 4]], 1.08 * ramp)
    rows = ["time v(vdd) v(ph0) v(ph1) v(ph2) v(ph3)"]
    rows += [" ".join(f"{value:.6e}" for value in (t[i], 1.08, *waves[:, i])) for i in range(t.size)]
    (folder / f"phases_at_{percent}").write_text("\n".join(rows) + "\n")


def run_duty_post(folder, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["clkgen_duty_post.py", str(folder)])
    duty_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_duty_post_figures_of_known_phases(tmp_path, monkeypatch, capsys):
    for percent in (45, 50, 55):
        write_phases(tmp_path, percent)
    figures = run_duty_post(tmp_path, monkeypatch, capsys)
    assert figures["divides"] == "1" and figures["divides_off_duty"] == "1"
    assert (figures["duty_low_pct"], figures["duty_high_pct"]) == ("45", "55")
    assert float(figures["phase_peak_min_pct"]) == pytest.approx(100, abs=0.5)


def test_duty_post_reports_a_duty_that_fails(tmp_path, monkeypatch, capsys):
    for percent in (45, 50):
        write_phases(tmp_path, percent)
    write_phases(tmp_path, 55, order=(0, 2, 1, 3))
    figures = run_duty_post(tmp_path, monkeypatch, capsys)
    assert figures["divides"] == "1" and figures["divides_off_duty"] == "0"
    assert (figures["duty_low_pct"], figures["duty_high_pct"]) == ("45", "50")
    write_phases(tmp_path, 50, order=(0, 3, 2, 1))
    figures = run_duty_post(tmp_path, monkeypatch, capsys)
    assert figures["divides"] == "0" and "duty_low_pct" not in figures


def test_duty_post_needs_its_runs(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run_duty_post(tmp_path, monkeypatch, capsys)
    for percent in (45, 55):
        write_phases(tmp_path, percent)
    with pytest.raises(MeasureError):
        run_duty_post(tmp_path, monkeypatch, capsys)
    write_phases(tmp_path, 50)
    (tmp_path / "phases_at_55").unlink()
    with pytest.raises(MeasureError):
        run_duty_post(tmp_path, monkeypatch, capsys)
    write_phases(tmp_path, 55)
    (tmp_path / "phases_at_5x").write_text("time v(vdd)\n")
    with pytest.raises(MeasureError):
        run_duty_post(tmp_path, monkeypatch, capsys)
    (tmp_path / "phases_at_5x").unlink()
    (tmp_path / "phases_at_50").write_text("time v(vdd) v(ph0) v(ph1) v(ph2) v(ph3)\n0 1.08 0 0 0 x\n")
    with pytest.raises(MeasureError):
        run_duty_post(tmp_path, monkeypatch, capsys)

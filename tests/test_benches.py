"""Set-up of the mixer and S11 benches."""

import importlib.util
import math
import re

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

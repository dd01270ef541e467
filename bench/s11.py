#!/usr/bin/env python3
"""S11 bench: ten tones from 0.0625 to 1.906 GHz into the whole running circuit."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livarix import chip, lut, measure, waves  # noqa: E402

SAMPLE_RATE = 4e9
WINDOW = 32e-9
BIN = 1 / WINDOW
# The window opens once every lane runs: release at 1.5 ns, entry 0 captured at most 6.25 ns
# later and entry 3 0.75 ns after that.
SETTLE = 9e-9
# Tones on 31.25 MHz bins beyond both ends of 0.1 to 1.9 GHz. No tone sits on another's
# image f + n GHz or n GHz - f (one sampler's rate), nor on its own, so each reflected wave is
# read clean.
TONE_BINS = (2, 8, 14, 21, 27, 36, 41, 47, 54, 61)
TONE_VOLTS = 0.01
SAVES = ["v(rfsrc)", "v(pin)"]


def stimulus():
    """Tones summed in one source through 50 ohm and the bench pad model (100 fF)."""
    lines, node = [], "rfsrc"
    for number, tone in enumerate(TONE_BINS):
        after = "0" if number == len(TONE_BINS) - 1 else f"tone{number + 1}"
        lines.append(f"vt{number} {node} {after} sin(0 {TONE_VOLTS} {tone * BIN:.6g} 0 0 {37 * number % 360})")
        node = after
    return lines + ["rrf rfsrc pin 50", "cpad pin 0 100f"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"s11 bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V", flush=True)

    vvp = chip.build_logic(folder / "logic", lut.sine(7), "sine, fLO = fS*7/128")
    stop = SETTLE + WINDOW
    text = chip.deck("Livarix input match, ten tones", vdd=vdd, stimulus=stimulus(),
                     saves=SAVES, stop=stop, data=folder / "s11.txt", vvp=vvp,
                     header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
    chip.run({"s11": text}, folder)

    # incident and reflected waves at the pin, the pad model on the circuit's side
    table = waves.read_table(folder / "s11.txt", SAVES)
    volts = table["v(pin)"]
    amps = (table["v(rfsrc)"] - volts) / 50.0
    freqs = [tone * BIN for tone in TONE_BINS]
    found = measure.reflection(table["time"], volts, amps, freqs, SETTLE, stop)
    for freq, value in zip(freqs, found):
        print(f"s11 at {freq / 1e9:.4f} GHz: {value:.2f} dB", flush=True)
    worst, where = measure.worst_reflection(table["time"], volts, amps, freqs, SETTLE, stop)
    print(f"worst s11 at {where / 1e9:.4f} GHz", flush=True)
    print(f"s11_max_db = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

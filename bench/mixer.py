#!/usr/bin/env python3
"""Mixer bench: whole-circuit conversion gain at LO 7 and LO 59, and supply power."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livarix import chip, lut, measure, waves  # noqa: E402

SAMPLE_RATE = 4e9
ENTRIES = 128
IF = SAMPLE_RATE / ENTRIES
SOURCE_VOLTS = 0.05
SETTLE = 22e-9
WINDOW = ENTRIES / SAMPLE_RATE
LOS = (7, 59)
PHASES = (0, 180)
SAVES = ["v(pin)", "v(outp)", "v(outn)", "i(vsup)", "i(vsupclk)"]
FIGURES = ("cg_7_db", "cg_59_db", "cg_flat_db", "fixed_tone_7_dbc", "fixed_tone_59_dbc",
           "power_clkgen_mw", "power_samplers_mw", "power_logic_mw", "power_mw")
say = chip.say


def stimulus(rf, phase):
    """RF tone through 50 ohm and the bench pad model (100 fF, no bond wire)."""
    return [f"vrf rfsrc 0 sin(0 {SOURCE_VOLTS} {rf:.6g} 0 0 {phase})", "rrf rfsrc pin 50", "cpad pin 0 100f"]


def rf_tone(lo):
    return SAMPLE_RATE * lo / ENTRIES + IF


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    say(f"mixer bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V")

    # Build the logic with each LO's table
    stop = SETTLE + WINDOW
    decks = {}
    for lo in LOS:
        vvp = chip.build_logic(folder / f"logic_lo{lo}", lut.sine(lo), f"sine, fLO = fS*{lo}/128")
        for phase in PHASES:
            name = f"lo{lo}_p{phase}"
            decks[name] = chip.deck(f"Livarix mixer, LO {lo}/128, RF {rf_tone(lo) / 1e6:g} MHz at {phase} degrees",
                                    vdd=vdd, stimulus=stimulus(rf_tone(lo), phase), saves=SAVES, stop=stop,
                                    data=folder / f"{name}.txt", vvp=vvp, header=header, netlist=netlist)

    # Run every LO and phase as its own process
    say(f"simulating {stop * 1e9:g} ns in {len(decks)} ngspice processes")
    seconds = chip.run(decks, folder)
    say(f"cpu_s_per_ns = {max(seconds.values()) / (stop * 1e9):.2f}")
    tables = {name: waves.read_table(folder / f"{name}.txt", SAVES) for name in decks}

    # Split each LO's output into the part that follows the RF and the part that does not
    gains = {}
    for lo in LOS:
        first, second = (tables[f"lo{lo}_p{phase}"] for phase in PHASES)
        runs = [(table["time"], table["v(outp)"] - table["v(outn)"], table["v(pin)"]) for table in (first, second)]
        gains[lo] = measure.pair_gain_db(*runs, IF, rf_tone(lo), SETTLE, stop)
        say(f"cg_{lo}_db = {gains[lo]:.4f}")
        fixed = measure.fixed_tone_dbc(*[(t, out) for t, out, _ in runs], IF, SETTLE, stop)
        say(f"fixed_tone_{lo}_dbc = {fixed:.2f}")
    say(f"cg_flat_db = {gains[59] - gains[7]:.4f}")

    # Supply power of the LO 7 run at 0 degrees
    table = tables[f"lo7_p{PHASES[0]}"]
    level = vdd + 0 * table["time"]
    clkgen = measure.mean_power(table["time"], level, -table["i(vsupclk)"], SETTLE, stop) * 1e3
    samplers = measure.mean_power(table["time"], level, -table["i(vsup)"], SETTLE, stop) * 1e3
    say(f"power_clkgen_mw = {clkgen:.4f}")
    say(f"power_samplers_mw = {samplers:.4f}")

    # Logic power from OpenSTA at the activity of the LO 7 sequence
    logic = logic_power_mw(folder / "logic_lo7" / "coef.hex", folder / "logic_power")
    say(f"power_logic_mw = {logic:.4f}")
    say(f"power_mw = {clkgen + samplers + logic:.4f}")


def logic_power_mw(table, folder):
    done = subprocess.run([sys.executable, str(Path(__file__).resolve().parent / "logic_power.py"), str(table), str(folder)],
                          capture_output=True, text=True)
    for line in done.stdout.splitlines():
        say(line)
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "logic_power_mw" and done.returncode == 0:
            return float(value)
    raise measure.MeasureError(f"logic_power.py gave no figure (exit {done.returncode}): {done.stderr.strip()[-300:]}")


def check(log):
    """Pass when a log of this bench holds every figure once, as a number."""
    figures = waves.read_figures(log, FIGURES)
    print(f"{log}: every figure of the mixer bench is there, " + ", ".join(f"{name} {figures[name]:g}" for name in FIGURES))


if __name__ == "__main__":
    if len(sys.argv) > 1 and (sys.argv[1] != "--check" or len(sys.argv) != 3):
        sys.exit("usage: mixer.py, under signoff sim, or mixer.py --check LOG")
    try:
        if len(sys.argv) == 3:
            check(sys.argv[2])
        else:
            main()
    except measure.MeasureError as error:
        say(f"error: {error}", sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Phase order of the clock generator at each clk4g duty."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livarix import measure, waves  # noqa: E402

PERIOD = 250e-12
# The phases are read after the start that clk_start bounds, 16 periods to the end of the run.
START = 4e-9
OFF_DUTY = (45, 55)
NAMES = ["v(vdd)", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)"]


def phase_files(folder):
    """The deck's phases_at_N files by duty N in percent."""
    found = {}
    for path in folder.glob("phases_at_*"):
        match = re.fullmatch(r"phases_at_(\d+)", path.name)
        if not match:
            raise measure.MeasureError(f"{path.name} is not a phases_at_ file of a duty")
        found[int(match.group(1))] = path
    if not found:
        raise measure.MeasureError(f"{folder} holds no phases_at_ file")
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    files = phase_files(folder)
    if 50 not in files:
        raise measure.MeasureError("no run at 50 % duty")

    # Follow the phase index at each duty
    results = {}
    for percent in sorted(files):
        table = waves.read_table(files[percent], NAMES)
        phases = [table[f"v(ph{k})"] for k in range(4)]
        vdd = table["v(vdd)"][-1]
        rotation = measure.phase_rotation(table["time"], phases, vdd, START, PERIOD)
        results[percent] = measure.divides(rotation)
        steps, expected, faults = rotation
        if percent == 50:
            peak_pct = 100 * measure.lowest_peak(table["time"], phases, START) / vdd
        print(f"{percent} % duty: {steps} of {expected} phase steps, {faults} faults", flush=True)

    # Print the figures
    if missing := [percent for percent in OFF_DUTY if percent not in results]:
        raise measure.MeasureError(f"no run at {missing} % duty")
    found = measure.duty_range(results)
    print(f"divides = {int(found is not None)}")
    print(f"divides_off_duty = {int(all(results[percent] for percent in OFF_DUTY))}")
    print(f"phase_peak_min_pct = {peak_pct:.1f}")
    if found is None:
        print("duty_low_pct: the divider fails at 50 % duty")
    else:
        print(f"duty_low_pct = {found[0]}")
        print(f"duty_high_pct = {found[1]}")


if __name__ == "__main__":
    waves.run_post(main)

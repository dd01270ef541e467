#!/usr/bin/env python3
"""Trim step and weight error from the trim bench's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livarix import measure, waves  # noqa: E402


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "trim_weights.txt")
    records = waves.read_records(path)
    print(f"read {len(records)} records from {path.name}", flush=True)
    print(f"step_pct = {measure.trim_step_pct(records):.4f}")
    print(f"weight_err_lsb = {measure.weight_error_lsb(records):.4f}")


if __name__ == "__main__":
    waves.run_post(main)

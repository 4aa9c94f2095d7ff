#!/usr/bin/env python3
# =============================================================================
# whole_record.py   Figures from a whole run's record so far
# =============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_corner  # noqa: E402
from run_corner import MeasurementError, RunError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Figures from the record of a whole run, finished or stopped")
    parser.add_argument("folder", help="the run's folder, holding whole.sp and whole.raw")
    arguments = parser.parse_args()
    figures, notes = run_corner.whole_record(arguments.folder)
    for text in notes:
        run_corner.note(f"whole record: {text}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

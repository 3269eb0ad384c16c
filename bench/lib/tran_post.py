#!/usr/bin/env python3
"""Output common-mode error of the transient testbenches"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import cm_error_mv, read_columns  # noqa: E402


def main():
    # find the run
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply")

    # measure
    print(f"reading {folder}/outputs.txt", flush=True)
    try:
        columns = read_columns(Path(folder) / "outputs.txt", ("time", "outp", "outn", "vcmo", "cal"))
        error = cm_error_mv(columns, float(vdd))
    except ValueError as problem:
        sys.exit(f"cm_error_mv not measured: {problem}")
    print(f"cm_error_mv = {error:.4g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Settling time of the startup testbench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import read_columns, settle_us  # noqa: E402

BIASES = ("vcmi", "vcn", "vcp", "vb2", "vcmo", "vrb", "vbn", "vbp")


def main():
    # find the run and its final-value window
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR must name the run folder")
    path = Path(folder) / "startup.txt"
    print(f"reading {path}", flush=True)

    # Take the final values over the clock period before RST_N rises, where
    # the amplifier idles uncalibrated.
    try:
        columns = read_columns(path, ("time", "vdd", "outp", "outn", "o1p", "o1n", "rst_n") + BIASES)
        time = columns["time"]
        end = next((t for t, v in zip(time, columns["rst_n"]) if v > 0.5 * max(columns["vdd"])), None)
        if end is None:
            raise ValueError("RST_N never rises, so there is no idle window")
        signals = {name: columns[name] for name in BIASES}
        signals["out_cm"] = [0.5 * (p + n) for p, n in zip(columns["outp"], columns["outn"])]
        signals["o1_cm"] = [0.5 * (p + n) for p, n in zip(columns["o1p"], columns["o1n"])]
        worst, each = settle_us(time, columns["vdd"], signals, (end - 100e-6, end))
    except ValueError as problem:
        sys.exit(f"settle_us not measured: {problem}")

    # report
    for name, value in sorted(each.items(), key=lambda item: -item[1]):
        print(f"  {name} settles {value:.1f} us after the supply's 90 % point")
    print(f"settle_us = {worst:.4g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Settling time of the startup testbench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import (final_period, glitch_mv, interpolate, phase_edges, read_columns,  # noqa: E402
                       release_error_mv, settle_us, supply_point)

BIASES = ("vcmi", "vcn", "vcp", "vb2", "vcmo", "vrb", "vbn", "vbp")
PHASES = ("pi1", "pi2", "po1", "po2")
PERIOD = 100e-6
BLANK = 5e-6
RELEASE_MOMENTS = (5e-6, 50e-6)


def main():
    # find the run
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR must name the run folder")
    path = Path(folder) / "startup.txt"
    print(f"reading {path}", flush=True)

    # Take the final values over the clock period before RST_N rises, where
    # the amplifier idles uncalibrated.
    try:
        names = ("time", "vdd", "outp", "outn", "o1p", "o1n", "rst_n", "vgp", "vgn", "calv") + BIASES + PHASES
        columns = read_columns(path, names)
        time, supply = columns["time"], columns["vdd"]
        end = next((t for t, v in zip(time, columns["rst_n"]) if v > 0.5 * max(supply)), None)
        if end is None:
            raise ValueError("RST_N never rises, so there is no idle window")
        lines = [columns[name] for name in PHASES]
        window = final_period(time, supply, lines, end, PERIOD)
        edges = phase_edges(time, supply, lines)
        biases = {name: columns[name] for name in BIASES}
        o1_cm = [0.5 * (p + n) for p, n in zip(columns["o1p"], columns["o1n"])]
        chopped = {"out_cm": [0.5 * (p + n) for p, n in zip(columns["outp"], columns["outn"])], "o1_cm": o1_cm}
        worst, each = settle_us(time, supply, biases, chopped, window, edges, BLANK)
        glitch = glitch_mv(time, o1_cm, edges, window, BLANK)
        t90 = supply_point(time, supply, window)
        release_error, release = release_error_mv(time, supply, columns["calv"], (columns["vgp"], columns["vgn"]),
                                                  columns["vcmi"], RELEASE_MOMENTS, t90)
        vcmi_final = sum(interpolate(time, columns["vcmi"], window[0] + k * 1e-6) for k in range(100)) / 100
        vcmi_error = 1e3 * abs(interpolate(time, columns["vcmi"], release - 1e-6) - vcmi_final)
    except ValueError as problem:
        sys.exit(f"startup not measured: {problem}")

    # report
    print(f"  final period {window[0] * 1e6:.1f} to {window[1] * 1e6:.1f} us, "
          f"{len(edges)} phase edges, supply at 90 % at {t90 * 1e6:.2f} us")
    for name, value in sorted(each.items(), key=lambda item: -item[1]):
        print(f"  {name} settles {value:.1f} us after the supply's 90 % point")
    print(f"  power-up hold released at {release * 1e6:.1f} us, with VCMI {vcmi_error:.2f} mV off its final value 1 us before")
    print(f"settle_us = {worst:.4g}")
    print(f"o1_glitch_mv = {glitch:.4g}")
    print(f"vg_release_error_mv = {release_error:.4g}")


if __name__ == "__main__":
    main()

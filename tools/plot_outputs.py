#!/usr/bin/env python3
"""Output waveform plot"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
from waveforms import read_columns  # noqa: E402

COLUMNS = ("time", "outp", "outn", "vcmo", "cal", "done")


def plot(columns, png, title, note):
    """Write the outputs and their common mode above and DONE below"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = [t * 1e3 for t in columns["time"]]
    common = [0.5 * (p + n) for p, n in zip(columns["outp"], columns["outn"])]
    figure, (top, middle, bottom) = pyplot.subplots(
        3, 1, sharex=True, figsize=(8, 7), dpi=80, gridspec_kw={"height_ratios": [3, 2, 1]})

    # outputs and their common mode
    top.plot(time, columns["outp"], linewidth=0.6, label="OUTP")
    top.plot(time, columns["outn"], linewidth=0.6, label="OUTN")
    top.plot(time, common, linewidth=0.6, label="(OUTP + OUTN) / 2")
    top.plot(time, columns["vcmo"], linewidth=0.6, linestyle="--", color="grey", label="VCMO")
    top.set_ylabel("V")
    top.grid(True, linewidth=0.3)
    top.legend(loc="best", fontsize="small")
    if title:
        top.set_title(title)

    # Scale the output difference to 99 % of the time outside calibration,
    # so that the decisions and the release do not hide the ripple.
    difference = [1e3 * (p - n) for p, n in zip(columns["outp"], columns["outn"])]
    middle.plot(time, difference, linewidth=0.6, color="tab:purple")
    threshold = 0.5 * max(columns["cal"])
    weighted = sorted((d, t1 - t0) for d, cal, t0, t1 in zip(difference, columns["cal"], time, time[1:])
                      if cal < threshold or threshold <= 0)
    total = sum(weight for _, weight in weighted)
    if total > 0:
        edges, running = [], 0.0
        for value, weight in weighted:
            running += weight
            if not edges and running >= 0.005 * total or len(edges) == 1 and running >= 0.995 * total:
                edges.append(value)
        low, high = edges[0], edges[-1]
        span = max(high - low, 1e-3)
        middle.set_ylim(low - 0.2 * span, high + 0.2 * span)
    middle.set_ylabel("OUTP - OUTN (mV)")
    middle.grid(True, linewidth=0.3)

    # calibration done flag
    bottom.plot(time, columns["done"], linewidth=0.8, color="black")
    bottom.set_ylabel("DONE (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True, linewidth=0.3)

    if note:
        figure.text(0.01, 0.005, note, fontsize="x-small", color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plot a bench's outputs.txt")
    parser.add_argument("input", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--note", default="", help="caption, for example the run that made the data")
    args = parser.parse_args()

    # read, then plot
    print(f"reading {args.input}", flush=True)
    try:
        columns = read_columns(args.input, COLUMNS)
    except ValueError as error:
        sys.exit(f"plot_outputs: {error}")
    plot(columns, args.png, args.title, args.note)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()

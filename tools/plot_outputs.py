#!/usr/bin/env python3
"""Output waveform plot"""
import argparse
import re
import sys
from pathlib import Path

COLUMNS = ("time", "outp", "outn", "done")


def column_name(vector):
    """Node name of an ngspice vector such as v(outp)"""
    match = re.fullmatch(r"v\((.+)\)", vector, re.I)
    return (match[1] if match else vector).lower()


def read_outputs(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # map the header to column positions
    header = [column_name(vector) for vector in lines[0].split()]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: header '{lines[0].strip()}' has no column {', '.join(missing)}")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    # read the rows
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        for name in COLUMNS:
            columns[name].append(values[header.index(name)])
    return columns


def plot(columns, png, title):
    """Write the outputs above and DONE below"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = [t * 1e3 for t in columns["time"]]
    difference = [p - n for p, n in zip(columns["outp"], columns["outn"])]
    figure, (top, bottom) = pyplot.subplots(
        2, 1, sharex=True, figsize=(8, 5), dpi=100, gridspec_kw={"height_ratios": [3, 1]})

    # outputs and their difference
    top.plot(time, columns["outp"], linewidth=0.8, label="OUTP")
    top.plot(time, columns["outn"], linewidth=0.8, label="OUTN")
    top.plot(time, difference, linewidth=0.8, label="OUTP - OUTN")
    top.set_ylabel("V")
    top.grid(True, linewidth=0.3)
    top.legend(loc="best", fontsize="small")
    if title:
        top.set_title(title)

    # calibration done flag
    bottom.plot(time, columns["done"], linewidth=0.8, color="black")
    bottom.set_ylabel("DONE (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plot a bench's outputs.txt")
    parser.add_argument("input", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    # read, then plot
    print(f"reading {args.input}", flush=True)
    try:
        columns = read_outputs(args.input)
    except ValueError as error:
        sys.exit(f"plot_outputs: {error}")
    plot(columns, args.png, args.title)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Logic testbench and reset test of the calibration controller"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "almslice_cal.sv"
COMPARATOR = ROOT / "model" / "almslice_comparator.sv"
BENCH_DIR = ROOT / "bench" / "logic"

# top module, its source and the figure that it prints
BENCHES = (
    ("almslice_cal_tb", BENCH_DIR / "almslice_cal_tb.sv", "failures"),
    ("almslice_cal_reset_tb", BENCH_DIR / "almslice_cal_reset_tb.sv", "reset_unknowns"),
)


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed as 'name = N', which must appear exactly once"""
    values = []
    for line in text.splitlines():
        if not re.match(rf"^\s*{re.escape(name)}\b", line):
            continue
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\d+)\s*$", line)
        if not match:
            raise BenchError(f"unreadable line for {name}: '{line.strip()}'")
        values.append(int(match[1]))
    if not values:
        raise BenchError(f"no line '{name} = N' in the output")
    if len(values) > 1:
        raise BenchError(f"{name} printed {len(values)} times")
    return values[0]


def compile_bench(out, top, sources, parameters=None):
    """Compile one testbench with Icarus and return the path of its image"""
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    image = Path(out) / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    command += [str(path) for path in sources]
    print(" ".join(command), flush=True)
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog not found") from None
    (Path(out) / f"{top}.compile.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not image.is_file():
        sys.stdout.write(run.stdout + run.stderr)
        raise BenchError(f"{top} did not compile (exit {run.returncode})")
    return image


def run_bench(image, log_path, hidden=()):
    """Run a compiled testbench, echo its progress, and return its output"""
    lines = []
    try:
        process = subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("vvp not found") from None
    with open(log_path, "w") as log:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            # Leave the figures to the summary, so each is printed once.
            if not any(re.match(rf"^\s*{re.escape(name)}\b", line) for name in hidden):
                print(line, end="", flush=True)
    status = process.wait()
    if status != 0:
        raise BenchError(f"{Path(image).stem} stopped with exit {status}")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_out = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "logic"
    parser.add_argument("--out", type=Path, default=default_out, help="work folder")
    parser.add_argument("--draws", type=int, help="random offset draws of the testbench")
    parser.add_argument("--seed", type=int, help="seed of the testbench's draws")
    parser.add_argument("--comparator", type=Path, default=COMPARATOR,
                        help="source of almslice_comparator")
    args = parser.parse_args()

    parameters = {}
    if args.draws is not None:
        parameters["DRAWS"] = args.draws
    if args.seed is not None:
        parameters["SEED"] = args.seed

    figures = {}
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        for top, source, name in BENCHES:
            print(f"{top}: compile", flush=True)
            image = compile_bench(args.out, top, [CONTROLLER, args.comparator, source],
                                  parameters if top == "almslice_cal_tb" else None)
            print(f"{top}: run", flush=True)
            text = run_bench(image, args.out / f"{top}.log", hidden=[name])
            figures[name] = figure(text, name)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

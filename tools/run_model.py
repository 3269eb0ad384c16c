#!/usr/bin/env python3
"""Run the real-number model of almslice in Icarus"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/almslice_model_tb.sv", "model/almslice_model.sv",
           "model/almslice_comparator.sv", "rtl/almslice_cal.sv"]
TOP = "almslice_model_tb"

SLICES = [f"gm{k}" for k in range(8)]
OFFSETS = [f"vos{k}" for k in range(8)]
REQUIRED = ["fclk"] + SLICES + ["cm", "cin", "cfb", "cp", "co1", "ro1",
                                "gm_stage2", "i2", "vos_stage2", "cl", "floor"]
OPTIONAL = OFFSETS + ["sigma", "tidle", "trst", "tsettle", "vos_chop", "vin", "hyst", "fine_step"]
SINGLE_FIGURES = ["ripple_cal_mv"] + [f"cmp_cycle_{k}" for k in range(1, 15)] + ["flip_word"]
DRAW_FIGURES = ["draws", "ripple_uncal_mean_mv", "ripple_cal_mean_mv", "ripple_ratio"]


def read_params(path):
    """Parameters of a name = value file, in SI units"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    params = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: '{raw.strip()}'")
        name, text = match[1], match[2]
        if name not in REQUIRED and name not in OPTIONAL:
            raise ValueError(f"{path}:{number}: unknown parameter '{name}'")
        if name in params:
            raise ValueError(f"{path}:{number}: '{name}' is given twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: '{text}' is not finite")
        params[name] = value
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return params


def check_sequence(params):
    """Fill in the idle, reset and settling times and check them"""
    fclk = params["fclk"]
    if fclk <= 0:
        raise ValueError("fclk must be positive")
    params.setdefault("tidle", 0.0)
    params.setdefault("tsettle", 1e-3)
    if "trst" not in params:
        params["trst"] = params["tidle"] + 3 / fclk + 20e-6 if params["tidle"] > 0 else 20e-6
    if params["tidle"] < 0 or params["tsettle"] < 0:
        raise ValueError("tidle and tsettle must not be negative")
    if params["tidle"] > 0 and params["trst"] < params["tidle"] + 3 / fclk:
        raise ValueError("trst must leave three clock periods after tidle for the idle window")
    for name in ["cm", "cin", "cfb", "co1", "ro1", "gm_stage2", "i2", "cl"] + SLICES:
        if params[name] <= 0:
            raise ValueError(f"{name} must be positive")
    return params


def compile_and_run(params, folder, draws=0, seed=1):
    """Compile the testbench with its parameters, run it and return its output"""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "almslice_model.vvp"
    defines = [f"-P{TOP}.{name}={value!r}" for name, value in sorted(params.items())]
    defines += [f"-P{TOP}.draws={draws}", f"-P{TOP}.seed={seed}"]
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(binary)] + defines + [str(ROOT / s) for s in SOURCES]
    print(f"compiling into {binary}", file=sys.stderr, flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    print("running vvp", file=sys.stderr, flush=True)
    log = folder / "vvp.log"
    with subprocess.Popen(["vvp", "-n", str(binary)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True) as process:
        # pass the progress lines on as they come
        errors = []
        for line in process.stderr:
            errors.append(line)
            print(line.rstrip(), file=sys.stderr, flush=True)
        output = process.stdout.read()
        process.wait()
    log.write_text(output + "".join(errors))
    if process.returncode != 0 or "FATAL" in output or "fatal" in "".join(errors).lower():
        raise RuntimeError(f"vvp failed (exit {process.returncode}):\n{output}{''.join(errors)}")
    return output


def figures_of(output, expected):
    """name = number lines of the testbench, all of the expected ones present"""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RuntimeError(f"unreadable figure in '{line.strip()}'") from None
            if not math.isfinite(found[match[1]]):
                raise RuntimeError(f"figure that is not finite in '{line.strip()}'")
    missing = [name for name in expected if name not in found]
    if missing:
        raise RuntimeError(f"the model printed no {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file, name = value in SI units")
    parser.add_argument("--out", default=str(ROOT / "build" / "model"), help="build and run folder")
    parser.add_argument("--draws", type=int, help="offset draws for the statistics")
    parser.add_argument("--seed", type=int, help="seed of the offset draws")
    parser.add_argument("--sigma", type=float, help="offset sigma of one slice in V, instead of the file's")
    args = parser.parse_args()

    try:
        params = check_sequence(read_params(args.params))
        if args.draws is None:
            if args.seed is not None or args.sigma is not None:
                raise ValueError("--seed and --sigma go with --draws")
            missing = [name for name in OFFSETS if name not in params]
            if missing:
                raise ValueError(f"{args.params}: missing {', '.join(missing)}")
            expected = SINGLE_FIGURES + (["ripple_uncal_mv"] if params["tidle"] > 0 else [])
            output = compile_and_run(params, Path(args.out))
        else:
            if args.draws < 1 or args.seed is None:
                raise ValueError("--draws needs a positive count and --seed")
            if args.sigma is not None:
                params["sigma"] = args.sigma
            if params.get("sigma", 0.0) <= 0:
                raise ValueError("draws need a positive sigma, in the file or from --sigma")
            if params["tidle"] <= 0:
                raise ValueError("draws need tidle > 0 for the uncalibrated window")
            for name in OFFSETS:
                params.pop(name, None)
            expected = DRAW_FIGURES
            output = compile_and_run(params, Path(args.out), args.draws, args.seed)
        figures = figures_of(output, expected)
    except (ValueError, RuntimeError, OSError) as problem:
        sys.exit(f"model not run: {problem}")

    # report
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

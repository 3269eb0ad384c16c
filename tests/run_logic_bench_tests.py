#!/usr/bin/env python3
"""Logic bench runner tests"""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "logic_bench.py"
sys.path.insert(0, str(SCRIPT.parent))
from logic_bench import BenchError, compile_bench, figure, run_bench  # noqa: E402


def must_fail(action):
    try:
        action()
    except BenchError as error:
        print(f"  failed as it must: {error}")
        return 0
    print("  FAIL: passed")
    return 1


def main():
    failures = 0

    # known figures, each under its own name
    print("logic_known: failures 17, reset_unknowns 3", flush=True)
    text = (CASES_DIR / "logic_known.txt").read_text()
    for name, expected in (("failures", 17), ("reset_unknowns", 3)):
        value = figure(text, name)
        if value != expected:
            print(f"  FAIL {name}: {value}, expected {expected}")
            failures += 1

    # outputs that must fail
    for case in ("logic_missing_figure.txt", "logic_garbled_figure.txt",
                 "logic_negative_figure.txt", "logic_figure_twice.txt"):
        print(f"{case}: must fail", flush=True)
        failures += must_fail(lambda: figure((CASES_DIR / case).read_text(), "failures"))

    with tempfile.TemporaryDirectory() as out:
        # a testbench that runs and counts
        print("logic_counted_tb: failures 5", flush=True)
        try:
            image = compile_bench(out, "logic_counted_tb", [CASES_DIR / "logic_counted_tb.sv"])
            value = figure(run_bench(image, Path(out) / "counted.log", hidden=["failures"]),
                           "failures")
            if value != 5:
                print(f"  FAIL failures: {value}, expected 5")
                failures += 1
        except BenchError as error:
            print(f"  FAIL: {error}")
            failures += 1

        # compile error, stop on an error, end without the figure
        print("logic_compile_error.sv: must fail to compile", flush=True)
        failures += must_fail(lambda: compile_bench(out, "almslice_comparator",
                                                    [CASES_DIR / "logic_compile_error.sv"]))
        print("logic_fatal_tb.sv: must fail to run", flush=True)
        failures += must_fail(lambda: run_bench(
            compile_bench(out, "logic_fatal_tb", [CASES_DIR / "logic_fatal_tb.sv"]),
            Path(out) / "fatal.log", hidden=["failures"]))
        print("logic_silent_tb.sv: must fail for its missing figure", flush=True)
        failures += must_fail(lambda: figure(run_bench(
            compile_bench(out, "logic_silent_tb", [CASES_DIR / "logic_silent_tb.sv"]),
            Path(out) / "silent.log"), "failures"))

        # the whole command with a comparator that does not compile or does not exist
        for comparator in (CASES_DIR / "logic_compile_error.sv", CASES_DIR / "logic_missing.sv"):
            print(f"logic_bench.py --comparator {comparator.name}: must exit non-zero", flush=True)
            run = subprocess.run([sys.executable, str(SCRIPT), "--out", out, "--comparator",
                                  str(comparator)], capture_output=True, text=True)
            if run.returncode == 0 or "failures =" in run.stdout:
                print(f"  FAIL: exit {run.returncode}, {run.stdout.strip()[-200:]}")
                failures += 1

    print(f"logic bench runner tests: {'FAIL' if failures else 'PASS'} ({failures} failed)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Wiring capacitance tests"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "wiring_capacitance.py"
sys.path.insert(0, str(SCRIPT.parent))
from wiring_capacitance import capacitance  # noqa: E402


def near(value, expected):
    return abs(value - expected) <= 1e-6 * abs(expected)


def main():
    failures = 0

    # known sum, and each net's share in both directions
    print("pex_known: total 503 fF, a 3 fF, b 502 fF, c 500 fF", flush=True)
    total, nets = capacitance((CASES_DIR / "pex_known.spice").read_text().splitlines())
    for name, value, expected in (("total", total, 503.0), ("a", nets["a"], 3.0),
                                  ("b", nets["b"], 502.0), ("c", nets["c"], 500.0)):
        if not near(value, expected):
            print(f"  FAIL {name}: {value} fF, expected {expected} fF")
            failures += 1

    # inputs that must fail
    for case in ("pex_garbled.spice", "pex_empty.spice", "pex_missing.spice"):
        print(f"{case}: must fail", flush=True)
        run = subprocess.run([sys.executable, str(SCRIPT), str(CASES_DIR / case)],
                             capture_output=True, text=True)
        if run.returncode == 0:
            print(f"  FAIL {case} passed: {run.stdout.strip()}")
            failures += 1

    print(f"wiring capacitance tests: {'FAIL' if failures else 'PASS'} ({failures} failed)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

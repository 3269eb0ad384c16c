#!/usr/bin/env python3
"""Real-number model tests"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
RUN_DIR = ROOT / "build" / "tests" / "model"

# triangle and step of the one-slice case, sampled 1 us after each edge
CURRENT = 3e-6 * 1e-3
SAMPLE = 1e-6
HAND_PP = (CURRENT / 40e-12 * (0.5e-4 - 2 * SAMPLE) + 2 * CURRENT * (0.1e-12 + 40e-12) / (40e-12 * 2e-6))


def run(case, extra=()):
    """Exit code and figures of one runner call"""
    command = [sys.executable, str(ROOT / "tools" / "run_model.py"), "--params", str(CASES_DIR / f"{case}.txt"),
               "--out", str(RUN_DIR / case)] + list(extra)
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stderr


def main():
    failures = []

    def check(label, condition, detail=""):
        print(f"  {'ok  ' if condition else 'FAIL'} {label}{(': ' + detail) if detail else ''}", flush=True)
        if not condition:
            failures.append(label)

    # parameter files that must be refused
    for case in ["model_missing", "model_unknown", "model_garbled", "model_no_equals"]:
        print(f"{case}", flush=True)
        code, figures, errors = run(case)
        check(f"{case} fails", code != 0 and not figures, errors.strip().splitlines()[-1] if errors.strip() else "")

    # one slice of known offset
    print("model_one_slice", flush=True)
    code, positive, errors = run("model_one_slice")
    check("model_one_slice runs", code == 0, errors.strip()[-300:] if code else "")
    print("model_one_slice_negative", flush=True)
    code, negative, errors = run("model_one_slice_negative")
    check("model_one_slice_negative runs", code == 0, errors.strip()[-300:] if code else "")
    if positive and negative:
        for name in ["ripple_uncal_mv", "ripple_cal_mv"]:
            value = positive.get(name, float("nan"))
            check(f"{name} is the hand value", abs(value / (1e3 * HAND_PP) - 1) < 0.02,
                  f"{value:.4g} mV against {1e3 * HAND_PP:.4g} mV")
            check(f"{name} keeps its size with the sign swapped",
                  abs(negative.get(name, float("nan")) / value - 1) < 0.001,
                  f"{negative.get(name)} against {value}")
        check("a positive offset makes CMP high in cycle 1", positive.get("cmp_cycle_1") == 1)
        check("a negative offset makes CMP low in cycle 1", negative.get("cmp_cycle_1") == 0)
        check("the swapped sign flips FLP[0]",
              int(positive.get("flip_word", 0)) & 1 == 0 and int(negative.get("flip_word", 0)) & 1 == 1,
              f"{positive.get('flip_word')} and {negative.get('flip_word')}")

    # chopping offset of the array
    print("model_chop", flush=True)
    code, chop, errors = run("model_chop")
    check("model_chop runs", code == 0, errors.strip()[-300:] if code else "")
    if chop:
        value = chop.get("ripple_uncal_mv", float("nan"))
        check("vos_chop with FLP low gives the hand value", abs(value / (1e3 * HAND_PP) - 1) < 0.02,
              f"{value:.4g} mV against {1e3 * HAND_PP:.4g} mV")
        check("calibration does not see vos_chop",
              all(chop.get(f"cmp_cycle_{k}") == 0 for k in range(1, 15)))
        flips = int(chop.get("flip_word", 0))
        check("the flip word is balanced", bin(flips).count("1") == 4, f"{flips}")
        value = chop.get("ripple_cal_mv", float("nan"))
        check("a balanced flip word cancels vos_chop", abs(value) < 1e-3 * 1e3 * HAND_PP, f"{value:.3g} mV")
    print("model_chop_cancel", flush=True)
    code, cancel, errors = run("model_chop_cancel")
    check("model_chop_cancel runs", code == 0, errors.strip()[-300:] if code else "")
    if cancel:
        value = cancel.get("ripple_uncal_mv", float("nan"))
        check("vos_chop has the sign of a slice offset", abs(value) < 1e-3 * 1e3 * HAND_PP,
              f"{value:.3g} mV against {1e3 * HAND_PP:.4g} mV without cancellation")

    # draws
    print("model_one_slice with draws", flush=True)
    code, figures, errors = run("model_one_slice", ["--draws", "3", "--seed", "5", "--sigma", "1e-3"])
    check("draws run", code == 0 and figures.get("draws") == 3, errors.strip()[-300:] if code else "")
    ratio = figures.get("ripple_ratio", float("nan"))
    check("draw ratio is calibrated over uncalibrated",
          abs(ratio - figures.get("ripple_cal_mean_mv", 0) / figures.get("ripple_uncal_mean_mv", 1)) < 1e-4 * abs(ratio),
          f"{ratio}")
    code, figures, errors = run("model_one_slice", ["--draws", "3"])
    check("draws without a seed fail", code != 0 and not figures)

    if failures:
        sys.exit(f"{len(failures)} model test(s) failed: {', '.join(failures)}")
    print("all model tests passed")


if __name__ == "__main__":
    main()

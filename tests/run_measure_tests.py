#!/usr/bin/env python3
"""Measurement library tests"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
RUN_DIR = ROOT / "build" / "tests"
FAILED = "failed"

# expected figures: (value, tolerance), FAILED, or ("not", value, tolerance)
CASES = {
    "reference": {"gain_db": (40.0, 0.05), "power_uw": (1.2, 0.01), "cal_cycles": (14, 0)},
    "gain_phase_common_mode": {"gain_db": (40.0, 0.05)},
    "gain_double": {"gain_db": (46.02, 0.05)},
    "gain_harmonic_offset": {"gain_db": (40.0, 0.1)},
    "power_window": {"power_uw": (1.2, 0.01), "gain_db": (40.0, 0.05)},
    "cal_thirteen": {"cal_cycles": (13, 0)},
    "cal_second_pulse": {"cal_cycles": (14, 0)},
    "cal_low_active": {"cal_cycles": ("not", 14, 0.5), "gain_db": (40.0, 0.05)},
    "cal_never_rises": {"cal_cycles": FAILED, "gain_db": (40.0, 0.05)},
    "window_past_end": {"gain_db": FAILED, "power_uw": FAILED, "cal_cycles": (14, 0)},
    "window_end_rounded": {"gain_db": (40.0, 0.05), "power_uw": (1.2, 0.01)},
    "done_early": {"gain_db": (40.0, 0.05), "power_uw": (1.2, 0.01), "cal_cycles": (14, 0)},
    "done_late": {"gain_db": FAILED, "power_uw": FAILED, "cal_cycles": (14, 0)},
    "done_after_window": {"gain_db": FAILED, "power_uw": FAILED},
    "done_never_rises": {"gain_db": FAILED, "power_uw": FAILED},
    "done_low_active": {"gain_db": FAILED, "power_uw": FAILED},
    "psrr_known": {"psrr_db": (86.02, 0.05), "gain_200_db": (40.0, 0.05), "supply_out_uv": (100.0, 0.5),
                   "supply_tone_mv": (20.0, 0.05)},
    "psrr_double": {"psrr_db": (80.0, 0.05), "supply_out_uv": (200.0, 1.0)},
    "psrr_opposite": {"psrr_db": (86.02, 0.05), "supply_out_uv": (100.0, 0.5)},
    "psrr_quadrature": {"psrr_db": (86.02, 0.05), "supply_out_uv": (100.0, 0.5)},
    "psrr_gain_double": {"psrr_db": (92.04, 0.05), "gain_200_db": (46.02, 0.05)},
    "psrr_tone_half": {"psrr_db": (80.0, 0.05), "supply_tone_mv": (10.0, 0.05)},
    "psrr_ripple_offset": {"psrr_db": (86.02, 0.1), "gain_200_db": (40.0, 0.05)},
    "psrr_window_past_end": {"psrr_db": FAILED, "gain_200_db": FAILED, "supply_out_uv": (100.0, 0.5)},
    "psrr_done_late": {"psrr_db": FAILED, "gain_200_db": FAILED, "supply_out_uv": FAILED},
    "psrr_done_never": {"psrr_db": FAILED, "gain_200_db": FAILED, "supply_out_uv": FAILED},
    "psrr_no_tone": {"psrr_db": FAILED, "supply_tone_mv": (0.0, 1e-6), "gain_200_db": (40.0, 0.05)},
    "vg_cap_known": {"vg_cap_pf": (2.0, 0.001), "vin_cap_pf": (3.0, 0.001)},
    "vg_cap_known_reversed": {"vg_cap_pf": (3.0, 0.001), "vin_cap_pf": (2.0, 0.001)},
    "vg_cap_coupled": {"vg_cap_pf": (1.5, 0.001), "vin_cap_pf": (1.0, 0.001)},
    "vg_cap_series_resistance": {"vg_cap_pf": (2.0, 0.001), "vin_cap_pf": (2.0, 0.001)},
    "vg_cap_no_excitation": {"vg_cap_pf": FAILED, "vin_cap_pf": (3.0, 0.001)},
    "vg_cap_source_missing": {"vg_cap_pf": FAILED, "vin_cap_pf": (3.0, 0.001)},
}


def run_deck(name):
    """Figures printed by ngspice for one deck, and its exit code"""
    folder = RUN_DIR / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = (CASES_DIR / f"{name}.sp").read_text()
    (folder / "run.sp").write_text(re.sub(r"\$ROOT\b", str(ROOT), text))
    with open(folder / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    figures = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match:
            figures[match[1]] = match[2]
    return figures, code


def judge(expected, text):
    """Problem with one figure, or None when it is as expected"""
    # read the figure
    value = None
    if text is not None and text != FAILED:
        try:
            value = float(text)
        except ValueError:
            return f"unreadable value {text!r}"
    shown = "failed" if value is None else f"{value:.4f}"

    # compare it
    if expected == FAILED:
        return None if value is None else f"read {shown}, expected a failed measure"
    if expected[0] == "not":
        _, bad, tolerance = expected
        return f"read {shown}, must not read {bad}" if value is not None and abs(value - bad) <= tolerance else None
    target, tolerance = expected
    if value is None or abs(value - target) > tolerance:
        return f"read {shown}, expected {target} +- {tolerance}"
    return None


def main():
    # Fail on a deck without expectations, or expectations without a deck.
    decks = {path.stem for path in CASES_DIR.glob("*.sp")}
    problems = [f"{name}: deck missing" for name in sorted(set(CASES) - decks)]
    problems += [f"{name}: no expected figures" for name in sorted(decks - set(CASES))]

    # run each case
    for name in sorted(set(CASES) & decks):
        print(f"running {name}", flush=True)
        try:
            figures, code = run_deck(name)
        except OSError as error:
            problems.append(f"{name}: ngspice did not run ({error})")
            print(f"  FAIL ngspice did not run ({error})", flush=True)
            continue
        if code != 0:
            problems.append(f"{name}: ngspice exited with {code}")
            print(f"  FAIL ngspice exited with {code}", flush=True)
        for figure, expected in CASES[name].items():
            problem = judge(expected, figures.get(figure))
            print(f"  {'FAIL' if problem else 'pass'} {figure} = {figures.get(figure, 'missing')}"
                  + (f" ({problem})" if problem else ""), flush=True)
            if problem:
                problems.append(f"{name}: {figure} {problem}")

    # summary
    if problems:
        print(f"{len(problems)} measurement test problems:")
        print("\n".join(f"  {problem}" for problem in problems))
        sys.exit(1)
    print(f"all {len(CASES)} measurement cases behaved as expected")


if __name__ == "__main__":
    main()

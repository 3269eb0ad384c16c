#!/usr/bin/env python3
"""Waveform measurement tests"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
RUN_DIR = ROOT / "build" / "tests" / "waveforms"
TRAN_POST = ROOT / "bench" / "lib" / "tran_post.py"
STARTUP_POST = ROOT / "bench" / "lib" / "startup_post.py"
FAILED = "failed"
VDD = 1.2


def write(path, columns):
    """wrdata-style file with a header of vector names"""
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(f"v({name})" if name != "time" else name for name in names) + "\n"
    text += "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


def tran_case(spikes, cal=(0.2e-3, 0.4e-3), cal_error=0.3, vcmo=0.6):
    """Outputs at 100 mV differential, common mode off VCMO by each spike (time, volts)"""
    time = [k * 1e-6 for k in range(5001)]
    outp, outn, ref, calv = [], [], [], []
    for t in time:
        inside = cal[0] <= t < cal[1]
        offset = cal_error if inside else sum(volts for start, volts in spikes if start <= t < start + 20e-6)
        signal = 0.1 * math.sin(2 * math.pi * 100 * t)
        outp.append(vcmo + offset + signal)
        outn.append(vcmo + offset - signal)
        ref.append(vcmo)
        calv.append(VDD if inside else 0.0)
    return {"time": time, "outp": outp, "outn": outn, "vcmo": ref, "cal": calv}


def startup_case(settles, rise=400e-6):
    """Supply ramp from 1 us to 11 us, each bias reaching its final value as given"""
    time = [k * 0.5e-6 for k in range(1001)]
    columns = {"time": time,
               "vdd": [VDD * min(1.0, max(0.0, (t - 1e-6) / 10e-6)) for t in time],
               "rst_n": [VDD if t >= rise else 0.0 for t in time]}
    names = ("vcmi", "vcn", "vcp", "vb2", "vcmo", "vrb", "vbn", "vbp", "outp", "outn", "o1p", "o1n")
    for name in names:
        kind, value = settles.get(name, ("step", 20e-6))
        if kind == "step":
            columns[name] = [0.5 if t >= value else 0.0 for t in time]
        else:
            columns[name] = [0.5 * (1 - math.exp(-(t - 11e-6) / value)) if t > 11e-6 else 0.0 for t in time]
    return columns


# name: (post script, data file, columns or a committed case, environment, expected figure)
CASES = {
    "cm_spike_30": (TRAN_POST, "outputs.txt", tran_case([(3e-3, 0.030)]), {}, ("cm_error_mv", 30.0, 0.5)),
    "cm_dip_40": (TRAN_POST, "outputs.txt", tran_case([(3e-3, -0.040)]), {}, ("cm_error_mv", 40.0, 0.5)),
    "cm_larger_first": (TRAN_POST, "outputs.txt", tran_case([(0.5e-3, 0.035), (3e-3, 0.020)]), {},
                        ("cm_error_mv", 35.0, 0.5)),
    "cm_larger_last": (TRAN_POST, "outputs.txt", tran_case([(0.5e-3, 0.020), (3e-3, 0.035)]), {},
                       ("cm_error_mv", 35.0, 0.5)),
    "cm_before_cal_left_out": (TRAN_POST, "outputs.txt", tran_case([(0.1e-3, 0.080), (3e-3, 0.020)]), {},
                               ("cm_error_mv", 20.0, 0.5)),
    "cm_cal_never_rises": (TRAN_POST, "outputs.txt", tran_case([(3e-3, 0.020)], cal=(6e-3, 7e-3)), {}, FAILED),
    "cm_vcmo_moves": (TRAN_POST, "outputs.txt", tran_case([], vcmo=0.55), {}, ("cm_error_mv", 0.0, 0.01)),
    "cm_no_vdd": (TRAN_POST, "outputs.txt", tran_case([]), {"SIGNOFF_VDD": None}, FAILED),
    "cm_no_file": (TRAN_POST, "outputs.txt", None, {}, FAILED),
    "cm_garbled": (TRAN_POST, "outputs.txt", "garbled_outputs.txt", {}, FAILED),
    "cm_not_finite": (TRAN_POST, "outputs.txt", "outputs_not_finite.txt", {}, FAILED),
    "cm_no_vcmo": (TRAN_POST, "outputs.txt", "outputs_without_vcmo.txt", {}, FAILED),
    "settle_step_140": (STARTUP_POST, "startup.txt", startup_case({"vcn": ("step", 150e-6)}), {},
                        ("settle_us", 140.0, 0.6)),
    "settle_exponential_79": (STARTUP_POST, "startup.txt", startup_case({"vb2": ("tau", 20e-6)}), {},
                              ("settle_us", 79.24, 0.6)),
    "settle_worst_first": (STARTUP_POST, "startup.txt",
                           startup_case({"vcmi": ("step", 200e-6), "vbp": ("step", 100e-6)}), {},
                           ("settle_us", 190.0, 0.6)),
    "settle_worst_last": (STARTUP_POST, "startup.txt",
                          startup_case({"vcmi": ("step", 100e-6), "vbp": ("step", 200e-6)}), {},
                          ("settle_us", 190.0, 0.6)),
    "settle_output_cm": (STARTUP_POST, "startup.txt", startup_case({"outn": ("step", 250e-6)}), {},
                         ("settle_us", 240.0, 0.6)),
    "settle_never": (STARTUP_POST, "startup.txt", startup_case({"vcp": ("step", 350e-6)}), {}, FAILED),
    "settle_no_reset": (STARTUP_POST, "startup.txt", startup_case({}, rise=1.0), {}, FAILED),
    "settle_no_file": (STARTUP_POST, "startup.txt", None, {}, FAILED),
    "settle_garbled": (STARTUP_POST, "startup.txt", "garbled_outputs.txt", {}, FAILED),
    "settle_columns_missing": (STARTUP_POST, "startup.txt", "outputs_without_vcmo.txt", {}, FAILED),
}


def run_case(name, script, data_name, data, environment):
    """Printed figures of one post script run, and its exit code"""
    folder = RUN_DIR / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if isinstance(data, dict):
        write(folder / data_name, data)
    elif isinstance(data, str):
        shutil.copy(CASES_DIR / data, folder / data_name)

    # run it as signoff would
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    for key, value in environment.items():
        env.pop(key) if value is None else env.update({key: value})
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", result.stdout))
    return figures, result.returncode, (result.stdout + result.stderr).strip()


def main():
    problems = []
    for name, (script, data_name, data, environment, expected) in CASES.items():
        print(f"running {name}", flush=True)
        figures, code, text = run_case(name, script, data_name, data, environment)
        if expected == FAILED:
            if code == 0 or figures:
                problems.append(f"{name}: expected a failure, read exit {code} and {figures}")
                print(f"  FAIL expected a failure ({text.splitlines()[-1] if text else 'no output'})")
            else:
                print(f"  pass failed as expected ({text.splitlines()[-1] if text else 'no output'})")
            continue
        figure, target, tolerance = expected
        value = figures.get(figure)
        try:
            good = code == 0 and abs(float(value) - target) <= tolerance
        except (TypeError, ValueError):
            good = False
        print(f"  {'pass' if good else 'FAIL'} {figure} = {value} (expected {target} +- {tolerance})", flush=True)
        if not good:
            problems.append(f"{name}: {figure} read {value} with exit {code}, expected {target} +- {tolerance}")

    # summary
    if problems:
        print(f"{len(problems)} waveform test problems:")
        print("\n".join(f"  {problem}" for problem in problems))
        sys.exit(1)
    print(f"all {len(CASES)} waveform cases behaved as expected")


if __name__ == "__main__":
    main()

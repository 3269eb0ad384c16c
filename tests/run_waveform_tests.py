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
MC_CAL_POST = ROOT / "bench" / "lib" / "mc_cal_post.py"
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


def clock_phase(t, plates, nonoverlap=0.3e-6, first=20e-6, period=100e-6):
    """Phase lines pi1, pi2, po1 and po2 at t

    The input lines stay open and the output lines hold phase 1 until the
    plates are released, then all follow CLK, each line turning on
    nonoverlap after the other turns off.
    """
    since = (t - first) % period
    high = t >= first and since < period / 2
    since_edge = since if high else since - period / 2
    if t < first:
        high, since_edge = False, t
    one = high and since_edge >= nonoverlap
    two = not high and since_edge >= nonoverlap
    if t < plates:
        return 0.0, 0.0, VDD, 0.0
    return VDD * one, VDD * two, VDD * one, VDD * two


def startup_case(settles, rise=400e-6, release=30e-6, plates=None, glitch=(0.0, 0.0, 2e-6), ripple=0.0,
                 vg=(0.0, 0.0, 0.0, 0.0), stuck=None, end=500e-6):
    """Supply ramp from 1 us to 11 us, each signal reaching its final value as given

    CALV falls at release and the plates follow 5.3 us later unless
    plates says otherwise. glitch
    (before 300 us, from 300 us, length) is added to o1 from 0.15 us after
    every group of phase edges, ripple to the output common mode in phase 1 and taken
    from it in phase 2, and vg holds (vgp, vgn) above VCMI 5 us after the
    release and (vgp, vgn) 50 us after it, linear between.
    """
    step = 0.1e-6
    time = [k * step for k in range(int(round(end / step)) + 1)]
    plates = release + 5.3e-6 if plates is None else plates
    columns = {"time": time,
               "vdd": [VDD * min(1.0, max(0.0, (t - 1e-6) / 10e-6)) for t in time],
               "rst_n": [VDD if t >= rise else 0.0 for t in time],
               "calv": [VDD if 1e-6 < t < release else 0.0 for t in time]}
    names = ("vcmi", "vcn", "vcp", "vb2", "vcmo", "vrb", "vbn", "vbp", "outp", "outn", "o1p", "o1n")
    for name in names:
        kind, value = settles.get(name, ("step", 20e-6))
        if kind == "step":
            columns[name] = [0.5 if t >= value else 0.0 for t in time]
        else:
            columns[name] = [0.5 * (1 - math.exp(-(t - 11e-6) / value)) if t > 11e-6 else 0.0 for t in time]

    # phase lines and the groups of edges on them
    phases = [clock_phase(t, plates) for t in time]
    for number, name in enumerate(("pi1", "pi2", "po1", "po2")):
        columns[name] = [0.0 if name == stuck else levels[number] for levels in phases]
    groups = [plates] + [20e-6 + 50e-6 * k for k in range(int(end / 50e-6)) if 20e-6 + 50e-6 * k > plates]

    # glitches on o1, ripple on the outputs
    early, late, length = glitch
    for t_index, t in enumerate(time):
        bump = 0.0
        for edge in groups:
            if edge + 0.15e-6 <= t < edge + 0.15e-6 + length:
                bump = early if edge < 300e-6 else late
        columns["o1p"][t_index] += bump
        columns["o1n"][t_index] += bump
        sign = 1 if phases[t_index][2] > 0 else -1 if phases[t_index][3] > 0 else 0
        columns["outp"][t_index] += sign * ripple
        columns["outn"][t_index] += sign * ripple

    # virtual grounds against VCMI
    p5, n5, p50, n50 = vg
    for side, at5, at50 in (("vgp", p5, p50), ("vgn", n5, n50)):
        offsets = []
        for t in time:
            weight = min(1.0, max(0.0, (t - release - 5e-6) / 45e-6))
            offsets.append(0.0 if t < release else at5 + weight * (at50 - at5))
        columns[side] = [v + offset for v, offset in zip(columns["vcmi"], offsets)]
    return columns


# A first-stage output that settles 211 us after the supply's 90 % point,
# with 25 mV glitches after every phase edge (40 mV before 300 us) and one
# edge off the CLK grid, where the plates are released at 243.7 us.
SETTLE_211 = {"o1p": ("step", 221.1e-6), "o1n": ("step", 221.1e-6)}


# Calibration of eight slices with these offsets in uV: the decisions are
# those of a correct comparator, with CMP high for a positive group offset,
# and the flip bits those that the controller sets after them. Slice 4 and
# the last quad lie below the 100 uV that counts a decision.
MC_OFFSETS = (1500, -800, 300, -2000, 50, 900, -1600, 400)
MC_CMP = (1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0)
MC_FLIPS = ((), (), (), (), (), (4,), (4, 5), (4, 5, 6), (4, 5, 6, 7), (4, 5, 6, 7), (4, 5, 6, 7),
            (6, 7), (), (0, 1, 2, 3), (0, 1, 2, 3))


def mc_cal_case(uncal=8e-3, cal=2e-3, cmp=MC_CMP, end=4.302e-3, offsets=MC_OFFSETS, cycles=14, delay=7e-6):
    """Idle chopping with a triangle of uncal volts peak to peak, calibration from 1.6 ms, then cal volts

    The first idle millisecond carries 20 mV, outside the uncalibrated window.
    RST_N rises at 1.32 ms, so that window runs from 1.0 to 1.3 ms. CMP
    changes delay seconds after the falling CLK edge.
    """
    period, step = 1e-4, 0.5e-6
    cal_start, cal_end = 1.6e-3, 1.6e-3 + cycles * period
    time = [k * step for k in range(int(round(end / step)) + 1)]
    outp, outn, clk, rst_n, calv, cmpv = [], [], [], [], [], []
    flips = {k: [] for k in range(8)}
    for t in time:
        phase = (t % period) / period
        triangle = 2 * phase if phase < 0.5 else 2 - 2 * phase
        height = 20e-3 if t < 1e-3 else uncal if t < cal_start else cal if t >= cal_end else 0.0
        outp.append(0.6 + 0.5 * height * triangle)
        outn.append(0.6 - 0.5 * height * triangle)
        clk.append(VDD if phase < 0.5 else 0.0)
        rst_n.append(VDD if t >= 1.32e-3 else 0.0)
        inside = cal_start <= t < cal_end
        calv.append(VDD if cal_start + 1e-6 <= t < cal_end + 1e-6 else 0.0)
        cycle = min(int((t - cal_start) // period), cycles) if t >= cal_start else 0
        held = (cmp[cycle] if phase >= 0.5 + delay / period else cmp[cycle - 1] if cycle > 0 else 0) if inside else 0
        cmpv.append(VDD * held if inside else 0.0)
        bits = MC_FLIPS[cycle] if t >= cal_start + 1e-6 else ()
        for k in range(8):
            flips[k].append(VDD if k in bits else 0.0)
    outputs = {"time": time, "outp": outp, "outn": outn, "vcmo": [0.6] * len(time), "cal": calv,
               "done": [VDD if t >= cal_end else 0.0 for t in time]}
    decisions = {"time": time, "clk": clk, "rst_n": rst_n, "cal": calv, "cmp": cmpv}
    decisions.update({f"flp{k}": flips[k] for k in range(8)})
    log = "".join(f"slice_offset_{k}_uv = {value}\n" for k, value in enumerate(offsets))
    return {"outputs.txt": outputs, "decisions.txt": decisions, "run.log": log}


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
    "settle_glitches_211": (STARTUP_POST, "startup.txt",
                            startup_case(SETTLE_211, release=238.4e-6, glitch=(0.040, 0.025, 2e-6)), {},
                            [("settle_us", 211.0, 1.0), ("o1_glitch_mv", 25.0, 0.5)]),
    "settle_glitch_outlasts_blank": (STARTUP_POST, "startup.txt",
                                     startup_case(SETTLE_211, release=238.4e-6, glitch=(0.040, 0.025, 8e-6)), {},
                                     [("settle_us", 268.0, 1.0), ("o1_glitch_mv", 25.0, 0.5)]),
    "settle_chopped_levels": (STARTUP_POST, "startup.txt", startup_case({}, release=80e-6, ripple=0.012), {},
                              ("settle_us", 75.1, 0.6)),
    "settle_o1_before_outputs": (STARTUP_POST, "startup.txt",
                                 startup_case({"o1p": ("step", 110e-6), "outp": ("step", 220e-6)}), {},
                                 ("settle_us", 210.0, 0.6)),
    "settle_outputs_before_o1": (STARTUP_POST, "startup.txt",
                                 startup_case({"o1n": ("step", 220e-6), "outn": ("step", 110e-6)}), {},
                                 ("settle_us", 210.0, 0.6)),
    "settle_never": (STARTUP_POST, "startup.txt", startup_case({"vcp": ("step", 350e-6)}), {}, FAILED),
    "settle_no_reset": (STARTUP_POST, "startup.txt", startup_case({}, rise=1.0), {}, FAILED),
    "settle_phase_stuck": (STARTUP_POST, "startup.txt", startup_case({}, stuck="po2"), {}, FAILED),
    "settle_no_file": (STARTUP_POST, "startup.txt", None, {}, FAILED),
    "settle_garbled": (STARTUP_POST, "startup.txt", "startup_garbled.txt", {}, FAILED),
    "settle_no_phase_line": (STARTUP_POST, "startup.txt",
                             {name: values for name, values in startup_case({}).items() if name != "po1"}, {}, FAILED),
    "settle_columns_missing": (STARTUP_POST, "startup.txt", "outputs_without_vcmo.txt", {}, FAILED),
    "release_vgp_larger": (STARTUP_POST, "startup.txt", startup_case({}, vg=(0.0012, 0.0006, 0.0018, 0.0009)), {},
                           ("vg_release_error_mv", 1.8, 0.02)),
    "release_vgn_larger": (STARTUP_POST, "startup.txt", startup_case({}, vg=(0.0006, 0.0012, 0.0009, 0.0018)), {},
                           ("vg_release_error_mv", 1.8, 0.02)),
    "release_error_at_once": (STARTUP_POST, "startup.txt", startup_case({}, vg=(-0.0036, 0.0, 0.0, 0.0)), {},
                              ("vg_release_error_mv", 3.6, 0.02)),
    "release_never": (STARTUP_POST, "startup.txt", startup_case({}, release=1.0, plates=35.3e-6), {}, FAILED),
    "release_too_late": (STARTUP_POST, "startup.txt", startup_case({}, release=470e-6, plates=35.3e-6), {},
                         FAILED),
    "mc_known": (MC_CAL_POST, None, mc_cal_case(), {},
                 [("ripple_uncal_mv", 8.0, 0.05), ("ripple_cal_mv", 2.0, 0.05), ("offset_uncal_uv", -156.25, 0.01),
                  ("offset_cal_uv", 93.75, 0.01), ("decisions_counted", 12, 0), ("decisions_wrong", 0, 0),
                  ("cmp_cycle_1", 1, 0), ("cmp_cycle_2", 0, 0), ("cmp_cycle_14", 0, 0),
                  ("decision_delay_us", 7.0, 0.6)]),
    "mc_slow_decision": (MC_CAL_POST, None, mc_cal_case(delay=31e-6), {}, [("decision_delay_us", 31.0, 0.6)]),
    "mc_ripple_larger_after": (MC_CAL_POST, None, mc_cal_case(uncal=3e-3, cal=6e-3), {},
                               [("ripple_uncal_mv", 3.0, 0.05), ("ripple_cal_mv", 6.0, 0.05)]),
    "mc_one_wrong": (MC_CAL_POST, None, mc_cal_case(cmp=(1, 0, 0) + MC_CMP[3:]), {},
                     [("decisions_wrong", 1, 0), ("cmp_cycle_3", 0, 0)]),
    "mc_wrong_below_floor": (MC_CAL_POST, None, mc_cal_case(cmp=MC_CMP[:4] + (1,) + MC_CMP[5:]), {},
                             [("decisions_wrong", 0, 0), ("cmp_cycle_5", 1, 0)]),
    "mc_sign_swapped": (MC_CAL_POST, None, mc_cal_case(cmp=tuple(1 - value for value in MC_CMP)), {},
                        [("decisions_wrong", 12, 0)]),
    "mc_thirteen_cycles": (MC_CAL_POST, None, mc_cal_case(cycles=13), {}, FAILED),
    "mc_window_early": (MC_CAL_POST, None, mc_cal_case(end=4.2e-3), {}, FAILED),
    "mc_offset_missing": (MC_CAL_POST, None, mc_cal_case(offsets=MC_OFFSETS[:7]), {}, FAILED),
    "mc_offset_beyond_servo": (MC_CAL_POST, None, mc_cal_case(offsets=MC_OFFSETS[:7] + (-12500,)), {}, FAILED),
    "mc_no_decisions": (MC_CAL_POST, None, {"outputs.txt": mc_cal_case()["outputs.txt"]}, {}, FAILED),
    "mc_garbled": (MC_CAL_POST, None, dict(mc_cal_case(), **{"decisions.txt": "garbled_outputs.txt"}), {}, FAILED),
}


def run_case(name, script, data_name, data, environment):
    """Printed figures of one post script run, and its exit code"""
    folder = RUN_DIR / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    files = data if data_name is None else {data_name: data}
    for file_name, content in files.items():
        if isinstance(content, dict):
            write(folder / file_name, content)
        elif isinstance(content, str) and file_name == "run.log":
            (folder / file_name).write_text(content)
        elif isinstance(content, str):
            shutil.copy(CASES_DIR / content, folder / file_name)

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
        for figure, target, tolerance in expected if isinstance(expected, list) else [expected]:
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

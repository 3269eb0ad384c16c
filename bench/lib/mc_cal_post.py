#!/usr/bin/env python3
"""Ripple, offsets and decisions of the mc_cal testbench"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import calibration_cycles, crossings, read_columns, ripple_pp  # noqa: E402

SLICES = 8
FCLK = 10e3
SETTLE = 1e-3
DECIDED_UV = 100.0
SERVO_RANGE_UV = 12000.0


def slice_offsets(log_text):
    """Offset of each slice alone, in uV, from the lines that the deck prints"""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*slice_offset_(\d+)_uv\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[int(match[1])] = float(match[2])
            except ValueError:
                raise ValueError(f"unreadable slice offset in '{line.strip()}'") from None
    missing = [k for k in range(SLICES) if k not in found]
    if missing:
        raise ValueError(f"no offset printed for slice {', '.join(map(str, missing))}")
    wild = [k for k in range(SLICES) if abs(found[k]) > SERVO_RANGE_UV]
    if wild:
        raise ValueError(f"slice {', '.join(map(str, wild))} reads beyond the servo's {SERVO_RANGE_UV:g} uV")
    return [found[k] for k in range(SLICES)]


def group_of(cycle):
    """Slices enabled in calibration cycle 1 to 14"""
    if cycle <= 8:
        return [cycle - 1]
    if cycle <= 12:
        pair = cycle - 9
        return [2 * pair, 2 * pair + 1]
    quad = cycle - 13
    return list(range(4 * quad, 4 * quad + 4))


def group_offset(offsets, flips, group):
    """Offset of a group of slices with their flip bits, in uV, for equal Gm"""
    return sum(-offsets[k] if flips[k] else offsets[k] for k in group) / len(group)


def judge_decisions(offsets, cycles):
    """Wrong decisions among the groups with at least DECIDED_UV of offset

    A decision is CMP high when the outputs say the group's offset is
    positive, so it is wrong where its sign differs from the group's offset.
    """
    wrong = decided = 0
    rows = []
    for number, (cmp_high, flips) in enumerate(cycles, start=1):
        offset = group_offset(offsets, flips, group_of(number))
        counted = abs(offset) >= DECIDED_UV
        bad = counted and (offset > 0) != cmp_high
        decided += counted
        wrong += bad
        rows.append((number, offset, cmp_high, bad))
    return wrong, decided, rows


def idle_window(columns, threshold):
    """Start of the three whole clock periods that end before RST_N rises"""
    releases = crossings(columns["time"], columns["rst_n"], threshold)
    if not releases:
        raise ValueError("RST_N never rises")
    edges = [t for t in crossings(columns["time"], columns["clk"], threshold) if t <= releases[0]]
    if len(edges) < 4:
        raise ValueError("fewer than three clock periods before RST_N rises")
    return edges[-4]


def decision_delay(columns, threshold):
    """Longest time from a falling CLK edge in calibration to the last CMP change before the next rising edge"""
    time = columns["time"]
    cal_rise = crossings(time, columns["cal"], threshold)[0]
    cal_fall = [t for t in crossings(time, columns["cal"], threshold, rising=False) if t > cal_rise][0]
    falls = [t for t in crossings(time, columns["clk"], threshold, rising=False) if cal_rise < t < cal_fall]
    rises = crossings(time, columns["clk"], threshold)
    changes = (crossings(time, columns["cmp"], threshold) + crossings(time, columns["cmp"], threshold, rising=False))
    longest = 0.0
    for fall in falls:
        sample = min((t for t in rises if t > fall), default=cal_fall)
        inside = [t - fall for t in changes if fall <= t < sample]
        longest = max([longest] + inside)
    return longest


def main():
    # find the run
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply")
    folder = Path(folder)
    threshold = 0.5 * float(vdd)

    try:
        # read the run
        print(f"reading {folder}", flush=True)
        outputs = read_columns(folder / "outputs.txt", ("time", "outp", "outn", "cal", "done"))
        names = ("time", "clk", "rst_n", "cal", "cmp") + tuple(f"flp{k}" for k in range(SLICES))
        decisions = read_columns(folder / "decisions.txt", names)
        offsets = slice_offsets((folder / "run.log").read_text(errors="replace"))

        # calibration
        cycles, final, cal_end = calibration_cycles(decisions, threshold, 1 / FCLK)
        if len(cycles) != 14:
            raise ValueError(f"calibration ran {len(cycles)} cycles, not 14")

        # windows: the idle one before RST_N, and the last three periods after DONE
        time = outputs["time"]
        difference = [p - n for p, n in zip(outputs["outp"], outputs["outn"])]
        end = time[-1]
        start_cal = end - 3 / FCLK
        if start_cal < cal_end + SETTLE - 1e-9:
            raise ValueError(f"the calibrated window starts {1e3 * (start_cal - cal_end):.3f} ms after DONE, not 1 ms")
        start_uncal = idle_window(decisions, threshold)
        ripple_uncal = ripple_pp(time, difference, start_uncal, 3, 1 / FCLK)
        ripple_cal = ripple_pp(time, difference, start_cal, 3, 1 / FCLK)
        wrong, decided, rows = judge_decisions(offsets, cycles)
        delay = decision_delay(decisions, threshold)
    except (OSError, ValueError) as problem:
        sys.exit(f"mc_cal figures not measured: {problem}")

    # report
    for number, offset, cmp_high, bad in rows:
        print(f"cycle {number:2d}: group offset {offset:9.1f} uV, CMP {int(cmp_high)}{'  wrong' if bad else ''}")
    for number, (cmp_high, _) in enumerate(cycles, start=1):
        print(f"cmp_cycle_{number} = {int(cmp_high)}")
    print(f"offset_uncal_uv = {sum(offsets) / SLICES:.6g}")
    print(f"offset_cal_uv = {group_offset(offsets, final, range(SLICES)):.6g}")
    print(f"ripple_uncal_mv = {1e3 * ripple_uncal:.4g}")
    print(f"ripple_cal_mv = {1e3 * ripple_cal:.4g}")
    print(f"decision_delay_us = {1e6 * delay:.4g}")
    print(f"decisions_counted = {decided}")
    print(f"decisions_wrong = {wrong}")


if __name__ == "__main__":
    main()

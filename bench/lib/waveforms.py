"""Waveform measurements of the transient testbenches"""
import bisect
import math
import re
from pathlib import Path


def column_name(vector):
    """Node name of an ngspice vector such as v(outp) or v(xdut.cal)"""
    match = re.fullmatch(r"v\((.+)\)", vector, re.I)
    name = (match[1] if match else vector).lower()
    return name.rsplit(".", 1)[-1]


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # map the header to column positions
    header = [column_name(vector) for vector in lines[0].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: header '{lines[0].strip()}' has no column {', '.join(missing)}")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")

    # read the rows
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a value that is not finite in '{line.strip()}'")
        for name in names:
            columns[name].append(values[header.index(name)])

    # insist on a rising time scale
    time = columns.get("time")
    if time is not None and any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time does not rise from row to row")
    return columns


def cm_error_mv(columns, vdd):
    """Largest output common-mode error against VCMO while CAL is low, from the first rise of CAL on, in mV

    The time before calibration starts is left out: the transient testbench
    starts from an operating point in which d_cosim's outputs are still low,
    so every slice is disabled, and its first few hundred microseconds show
    that start, not the amplifier. Power-up is the startup testbench's.
    """
    threshold = 0.5 * vdd
    first = next((k for k, cal in enumerate(columns["cal"]) if cal >= threshold), None)
    if first is None:
        raise ValueError("CAL never rises, so calibration never starts")
    errors = [abs(0.5 * (p + n) - ref)
              for p, n, ref, cal in list(zip(columns["outp"], columns["outn"], columns["vcmo"], columns["cal"]))[first:]
              if cal < threshold]
    if not errors:
        raise ValueError("no sample with CAL low after calibration starts")
    return 1e3 * max(errors)


def settle_us(time, supply, biases, chopped, window, edges, blank=5e-6, tolerance=10e-3):
    """Time from the supply's 90 % point until every signal stays within tolerance of its final value

    window (start, end) is the final clock period. A bias is compared with its
    mean over the window at every point. A chopped level is compared with
    its value at the same time within the window, except within blank after
    a phase-line edge. Where only the time within the window is blanked, it
    must be near the level before those edges or the level after them. A
    chopped level still off inside the window cannot be seen, so the window
    must lie well after the settling.
    """
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start:g} to {end:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    period = end - start
    t90 = supply_point(time, supply, window)

    # last excursion of each bias
    settled = {}
    for name, values in biases.items():
        final = mean_over(time, values, start, end)
        last = max((t for t, v in zip(time, values) if t <= end and abs(v - final) > tolerance), default=time[0])
        if last >= start:
            raise ValueError(f"{name} is still {tolerance * 1e3:g} mV off its final value at {last * 1e6:.1f} us")
        settled[name] = max(0.0, last - t90) * 1e6

    # last excursion of each chopped level outside the blanking
    edges = sorted(edges)
    for name, values in chopped.items():
        last = time[0]
        for t, v in zip(time, values):
            if t > end:
                break
            if t < t90 or blanked(t, edges, blank):
                continue
            same = start + (t - start) % period
            if blanked(same, edges, blank):
                first, clear = blanking(same, edges, blank)
                references = (value_before(time, values, first), interpolate(time, values, clear))
            else:
                references = (interpolate(time, values, same),)
            if all(abs(v - reference) > tolerance for reference in references):
                last = t
        settled[name] = max(0.0, last - t90) * 1e6
    return max(settled.values()), settled


def supply_point(time, supply, window):
    """Time at which the supply first reaches 90 % of its mean over window"""
    start, end = window
    final = mean_over(time, supply, start, end)
    t90 = next((t for t, v in zip(time, supply) if v >= 0.9 * final), None)
    if t90 is None or t90 >= start:
        raise ValueError("the supply does not reach 90 % before the window")
    return t90


def blanked(moment, edges, blank):
    """True within blank after any of the sorted edges"""
    index = bisect.bisect_right(edges, moment)
    return index > 0 and moment - edges[index - 1] <= blank


def blanking(moment, edges, blank):
    """First edge and end of the run of blanking windows that covers a moment"""
    last = bisect.bisect_right(edges, moment) - 1
    first = last
    while first > 0 and edges[first] - edges[first - 1] <= blank:
        first -= 1
    while last + 1 < len(edges) and edges[last + 1] - edges[last] <= blank:
        last += 1
    return edges[first], edges[last] + blank


def interpolate(time, values, moment):
    """Value of a piecewise-linear waveform at a moment inside the run"""
    index = bisect.bisect_left(time, moment)
    if index == 0:
        return values[0]
    if index == len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)


def phase_edges(time, supply, lines):
    """Times at which any phase line crosses half the supply, either way"""
    found = []
    for values in lines:
        relative = half_supply(values, supply)
        found += crossings(time, relative, 0.0) + crossings(time, relative, 0.0, rising=False)
    return sorted(found)


def half_supply(values, supply):
    """A logic line against half the supply, so that its edges cross zero"""
    return [v - 0.5 * s for v, s in zip(values, supply)]


def final_period(time, supply, lines, end, period):
    """Clock period before end, in which every phase line must change exactly once each way

    A stuck or missing line then cannot pass as a quiet one.
    """
    start = end - period
    for number, values in enumerate(lines, start=1):
        relative = half_supply(values, supply)
        ups = [t for t in crossings(time, relative, 0.0) if start < t <= end]
        downs = [t for t in crossings(time, relative, 0.0, rising=False) if start < t <= end]
        if len(ups) != 1 or len(downs) != 1:
            raise ValueError(f"phase line {number} rises {len(ups)} and falls {len(downs)} times "
                             f"in the final period, not once each")
    return start, end


def glitch_mv(time, values, edges, window, blank=5e-6):
    """Largest excursion within the blanking after the phase edges of window, against the level before them, in mV

    Edges closer than blank join one group, measured from the sample before its first edge.
    """
    start, end = window
    groups = []
    for edge in sorted(t for t in edges if start <= t < end):
        if groups and edge - groups[-1][1] <= blank:
            groups[-1][1] = edge
        else:
            groups.append([edge, edge])
    if not groups:
        raise ValueError("no phase edge within the final period")
    peak = 0.0
    for first, last in groups:
        before = value_before(time, values, first)
        inside = [abs(v - before) for t, v in zip(time, values) if first <= t <= last + blank]
        peak = max([peak] + inside)
    return 1e3 * peak


def release_error_mv(time, supply, calv, grounds, vcmi, moments=(5e-6, 50e-6), start=0.0):
    """Larger error of the virtual grounds against VCMI at moments after CALV first falls after start, in mV

    The first moment must lie past the kick that the opening switch gives
    VCMI, a few hundred ns after CALV falls.
    """
    falls = [t for t in crossings(time, half_supply(calv, supply), 0.0, rising=False) if t > start]
    if not falls:
        raise ValueError("CALV never falls after the supply's 90 % point")
    release = falls[0]
    if release + max(moments) > time[-1]:
        raise ValueError(f"the run ends before {max(moments) * 1e6:g} us after the release at {release * 1e6:.1f} us")
    errors = [abs(interpolate(time, ground, release + moment) - interpolate(time, vcmi, release + moment))
              for moment in moments for ground in grounds]
    return 1e3 * max(errors), release


def mean_over(time, values, start, end):
    """Time average of a piecewise-linear waveform over (start, end)"""
    area = 0.0
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        low, high = max(t0, start), min(t1, end)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (high - low) * (v0 + slope * (0.5 * (low + high) - t0))
    return area / (end - start)


def crossings(time, values, threshold, rising=True):
    """Times at which a waveform crosses a threshold, linearly interpolated"""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if (v0 < threshold <= v1) if rising else (v0 >= threshold > v1):
            found.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return found


def value_before(time, values, moment):
    """Last sample strictly before a moment"""
    last = None
    for t, v in zip(time, values):
        if t >= moment:
            break
        last = v
    if last is None:
        raise ValueError(f"no sample before {moment * 1e6:.3f} us")
    return last


def calibration_cycles(columns, threshold, period):
    """CMP and the flip bits of every calibration cycle, the final flip bits and the time CAL falls

    A cycle ends on a rising CLK edge while CAL is high. CMP is read just
    before that edge, where the controller samples it, and the flip bits a
    quarter period after the edge that starts the cycle. The final flip bits
    are read a quarter period after CAL falls.
    """
    time = columns["time"]
    cal_rises = crossings(time, columns["cal"], threshold)
    cal_falls = crossings(time, columns["cal"], threshold, rising=False)
    if not cal_rises:
        raise ValueError("CAL never rises")
    start = cal_rises[0]
    ends = [t for t in cal_falls if t > start]
    if not ends:
        raise ValueError("CAL never falls after it rises")
    end = ends[0]
    edges = crossings(time, columns["clk"], threshold)
    before = [t for t in edges if t <= start]
    inside = [t for t in edges if start < t <= end]
    if not before or not inside:
        raise ValueError("no rising CLK edge around calibration")
    flip_names = sorted((name for name in columns if re.fullmatch(r"flp\d+", name)), key=lambda name: int(name[3:]))
    cycles = []
    for first, last in zip([before[-1]] + inside, inside):
        if abs(last - first - period) > 0.01 * period:
            raise ValueError(f"a calibration cycle from {first * 1e6:.2f} us lasts {(last - first) * 1e6:.2f} us")
        cmp_high = value_before(time, columns["cmp"], last) >= threshold
        flips = [value_before(time, columns[name], first + period / 4) >= threshold for name in flip_names]
        cycles.append((cmp_high, flips))
    final = [value_before(time, columns[name], end + period / 4) >= threshold for name in flip_names]
    return cycles, final, end


def ripple_pp(time, values, start, periods, period):
    """Mean over whole periods of the peak-to-peak value of a waveform"""
    end = start + periods * period
    if not time[0] <= start < end <= time[-1] + 1e-9 * period:
        raise ValueError(f"window {start * 1e3:.4f} to {end * 1e3:.4f} ms lies outside the run "
                         f"({time[0] * 1e3:.4f} to {time[-1] * 1e3:.4f} ms)")
    spans = []
    for number in range(periods):
        low, high = start + number * period, start + (number + 1) * period
        inside = [v for t, v in zip(time, values) if low <= t <= high]
        if len(inside) < 10:
            raise ValueError(f"only {len(inside)} samples in the period from {low * 1e3:.4f} ms")
        spans.append(max(inside) - min(inside))
    return sum(spans) / periods

"""Waveform measurements of the transient testbenches"""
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


def settle_us(time, supply, signals, window, tolerance=10e-3):
    """Time from the supply's 90 % point until every signal stays within tolerance of its final value

    The final value of each signal is its mean over window (start, end), and
    a signal still outside its tolerance inside that window has not settled.
    """
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start:g} to {end:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    # supply reaching 90 % of its value at the window
    final_supply = mean_over(time, supply, start, end)
    t90 = next((t for t, v in zip(time, supply) if v >= 0.9 * final_supply), None)
    if t90 is None or t90 >= start:
        raise ValueError("the supply does not reach 90 % before the window")

    # last excursion of each signal
    settled = {}
    for name, values in signals.items():
        final = mean_over(time, values, start, end)
        last = max((t for t, v in zip(time, values) if t <= end and abs(v - final) > tolerance), default=time[0])
        if last >= start:
            raise ValueError(f"{name} is still {tolerance * 1e3:g} mV off its final value at {last * 1e6:.1f} us")
        settled[name] = max(0.0, last - t90) * 1e6
    return max(settled.values()), settled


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

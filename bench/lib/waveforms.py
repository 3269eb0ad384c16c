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

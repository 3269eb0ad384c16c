#!/usr/bin/env python3
"""Wiring capacitance of an extracted netlist"""
import argparse
import re
import sys
from collections import Counter

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
PORTS = ("VIP", "VIN", "VOP", "VON")
SLICE_NODES = ("gp", "gn", "h1", "h2", "tail", "dn1", "dn2", "dp1", "dp2")


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)[fF]?", text)
    if not match:
        raise ValueError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitance(lines):
    """Total wiring capacitance in fF and the capacitance of each net to everything else"""
    total = 0.0
    nets = Counter()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line.strip()}")
        value = farads(fields[3]) * 1e15
        if value < 0:
            raise ValueError(f"line {number}: negative capacitance: {line.strip()}")
        total += value
        for net in fields[1:3]:
            nets[net] += value
    if not nets:
        raise ValueError("no capacitor in the netlist")
    return total, nets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/slice_array.spice")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            total, nets = capacitance(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"wiring_capacitance: {args.netlist}: {error}")

    # total, ports, and the worst slice node of each kind
    print(f"wiring capacitance: {total:.1f} fF in {args.netlist}")
    for port in PORTS:
        print(f"  {port:<6} {nets[port]:7.1f} fF")
    for node in SLICE_NODES:
        values = {net: value for net, value in nets.items() if re.fullmatch(rf"x?s\d+_{node}", net)}
        if values:
            worst = max(values, key=values.get)
            print(f"  {node:<6} {min(values.values()):7.1f} to {values[worst]:.1f} fF ({worst})")


if __name__ == "__main__":
    main()

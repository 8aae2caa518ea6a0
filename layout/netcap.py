#!/usr/bin/env python3
# Prints the capacitance on each named net of an extracted netlist, in fF.
# Every capacitor touching the net counts in full, coupling ones as well.
# usage: netcap.py NETLIST NET...

import re
import sys

SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


def value_ff(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_caps(lines, nets):
    total = {net: 0.0 for net in nets}
    seen = {net: 0 for net in nets}
    for number, line in enumerate(lines, 1):
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        try:
            value = value_ff(fields[3])
        except ValueError:
            raise ValueError(f"line {number}: no value in {fields[3]!r}") from None
        for node in set(fields[1:3]):
            if node in total:
                total[node] += value
                seen[node] += 1
    missing = [net for net in nets if not seen[net]]
    if missing:
        raise ValueError(f"no capacitor on {', '.join(missing)}")
    return total


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: netcap.py NETLIST NET...")
    with open(sys.argv[1]) as netlist:
        caps = net_caps(netlist.readlines(), sys.argv[2:])
    for net, value in caps.items():
        print(f"{net} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"netcap: {error}")

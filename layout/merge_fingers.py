#!/usr/bin/env python3
# Merges the parallel fingers of Magic's flat netlist into one device with m.
#
# Magic writes every finger and every unit of an m=53 mirror as its own device,
# so the extracted pump holds about ten times the transistors of its schematic
# and simulates several times slower. Fingers of one model, width and length
# between the same nets are the same device in parallel, and ngspice evaluates
# one of them m times, so merging them changes no figure. Drain and source may
# be swapped between fingers, so their areas and perimeters are swapped with
# them. A device with all four pins on one net carries no current and no charge
# and is left out. Every other line is copied as it is.
#
# usage: merge_fingers.py IN.spice OUT.spice

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ValueError(f"a transistor with a bare field: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"a transistor without {key}: {line}")
        value(params[key])
    if "m" in params:
        raise ValueError(f"a transistor that already has m: {line}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    out = []
    groups = {}
    order = []
    dropped = 0
    for line in lines:
        if line.startswith("+"):
            raise ValueError("a continuation line; the merge reads one device a line")
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        swapped = source < drain
        low, high = (source, drain) if swapped else (drain, source)
        extra = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps")))
        key = (model, low, gate, high, bulk, value(params["w"]), value(params["l"]), extra)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "w": params["w"], "l": params["l"]}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        near, far = ("as", "ad") if swapped else ("ad", "as")
        group["ad"] += value(params[near])
        group["as"] += value(params[far])
        near, far = ("ps", "pd") if swapped else ("pd", "ps")
        group["pd"] += value(params[near])
        group["ps"] += value(params[far])

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, low, gate, high, bulk, _, _, extra = item
        group = groups[item]
        count = group["count"]
        fields = [group["name"], low, gate, high, bulk, model]
        fields += [f"ad={group['ad'] / count:.6g}", f"pd={group['pd'] / count:.6g}",
                   f"as={group['as'] / count:.6g}", f"ps={group['ps'] / count:.6g}",
                   f"w={group['w']}", f"l={group['l']}"]
        fields += [f"{k}={v}" for k, v in extra]
        fields.append(f"m={count}")
        text.append(" ".join(fields))
    return text, len(order), sum(groups[k]["count"] for k in order), dropped


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: merge_fingers.py IN.spice OUT.spice\n")
        return 2
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.stderr.write(f"{argv[1]}: no subcircuit\n")
        return 1
    try:
        text, merged, fingers, dropped = merge(lines)
    except ValueError as error:
        sys.stderr.write(f"{argv[1]}: {error}\n")
        return 1
    if fingers == 0:
        sys.stderr.write(f"{argv[1]}: no transistor\n")
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{argv[1]}: {fingers} transistors in {merged} devices, {dropped} shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

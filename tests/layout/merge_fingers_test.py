#!/usr/bin/env python3
# Tests of layout/merge_fingers.py on tests/cases/merge_fingers.spice
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
CASE = os.path.join(ROOT, "tests", "cases", "merge_fingers.spice")
failures = 0


def check(condition, what):
    global failures
    if not condition:
        failures += 1
        print(f"FAIL {what}")


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        source = os.path.join(folder, "in.spice")
        target = os.path.join(folder, "out.spice")
        if text is not None:
            with open(source, "w") as handle:
                handle.write(text)
        result = subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)
        lines = open(target).read().splitlines() if os.path.exists(target) else []
    return result.returncode, lines


def near(text, expected):
    return abs(float(text) / expected - 1) < 1e-5


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=", 1) for item in parts[6:])


with open(CASE) as handle:
    case = handle.read()
status, lines = run(case)
check(status == 0, "the case merges")
devices = [line for line in lines if line.startswith("X")]
check(len(devices) == 5, f"five device lines stay, got {len(devices)}")

# three fingers of one device, the middle one with drain and source swapped
nodes, params = fields(devices[0])
check(nodes == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"], f"first finger's name and nodes kept: {nodes}")
check(params.get("m") == "3", f"m=3, got {params.get('m')}")
check(near(params["ad"], 10e-12 / 3), f"drain area per finger (1+8+1)/3 pF, got {params['ad']}")
check(near(params["as"], 8e-12 / 3), f"source area per finger (2+4+2)/3 pF, got {params['as']}")
check(near(params["pd"], 17e-6 / 3), f"drain perimeter per finger (3+11+3)/3 um, got {params['pd']}")
check(near(params["ps"], 19e-6 / 3), f"source perimeter per finger (5+9+5)/3 um, got {params['ps']}")
check(params.get("w") == "1u" and params.get("l") == "1u", "width and length of one finger")

# another width, another model and another gate stay apart; the dummy goes
names = [line.split()[0] for line in devices]
check(names == ["X0", "X3", "X4", "X6", "X7"], f"devices kept in order: {names}")
check(all("m=1" in line for line in devices[1:4]), "lone devices get m=1")
check(not any(line.startswith("X5") for line in lines), "the shorted dummy is left out")
check("X7 a vss rhigh w=0.5u l=10u" in lines and "Cw0 a b 1.5e-15" in lines, "resistor and capacitor copied as they are")

# bad inputs
status, _ = run(None)
check(status != 0, "a missing file fails")
status, _ = run(case.replace("w=2u ", ""))
check(status != 0, "a transistor without its width fails")
status, _ = run(case.replace("ad=4p", "ad=four"))
check(status != 0, "a garbled area fails")
status, _ = run(case.replace("X4 a b g vdd", "X4 a b g\n+ vdd"))
check(status != 0, "a continuation line fails")
status, _ = run(".subckt cell a b\nCw0 a b 1f\n.ends\n")
check(status != 0, "a netlist with no transistor fails")
status, _ = run(case.replace(".subckt", "*"))
check(status != 0, "a file with no subcircuit fails")

print(f"merge_fingers: {'passed' if failures == 0 else f'{failures} failed'}")
sys.exit(1 if failures else 0)

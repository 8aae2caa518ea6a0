#!/usr/bin/env python3
# Tests of layout/netcap.py: a known sum, a net with no capacitor, a garbled value, a missing file.

import os
import subprocess
import sys
import tempfile

LAYOUT = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "layout")
sys.path.insert(0, LAYOUT)
from netcap import net_caps  # noqa: E402

NETLIST = """* known answer
X1 a b c 0 sg13_lv_nmos w=1u l=1u
C1 a b 10f
C2 a 0 1.5e-14
Cw3 b c 2p
"""


def expect_error(lines, nets):
    try:
        net_caps(lines, nets)
    except ValueError:
        return
    raise AssertionError(f"no error for {nets}")


caps = net_caps(NETLIST.splitlines(), ["a", "b", "c"])
assert abs(caps["a"] - 25.0) < 1e-9, caps
assert abs(caps["b"] - 2010.0) < 1e-9, caps
assert abs(caps["c"] - 2000.0) < 1e-9, caps
expect_error(NETLIST.splitlines(), ["a", "d"])
expect_error(["C1 a b ten"], ["a"])
expect_error(["C1 a b"], ["a"])

script = os.path.join(LAYOUT, "netcap.py")
with tempfile.TemporaryDirectory() as folder:
    run = subprocess.run([sys.executable, script, os.path.join(folder, "none.spice"), "a"],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "netcap:" in run.stderr, run
print("netcap tests passed")

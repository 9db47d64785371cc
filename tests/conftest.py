"""Shared set-up for Dawlet's tests: tools/ on the import path, the case folders, and ngspice.

A test that needs ngspice fails (never skips) when ngspice is missing or its run fails.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = os.path.join(ROOT, "tools")
CASES = os.path.join(ROOT, "tests", "cases")
if TOOLS not in sys.path:
    sys.path.insert(0, TOOLS)

# The cases are inputs, not tests: pytest would otherwise collect every testmode_readings.txt as a
# doctest file (its default glob is test*.txt) and fail on the deliberately unreadable encodings.
collect_ignore_glob = ["cases/*", "faults/*"]

KIT_ITF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")


@pytest.fixture
def kit_itf():
    """The kit's layer stack; its absence fails the test (the generator cannot run without it)."""
    if not os.path.isfile(KIT_ITF):
        pytest.fail(f"the kit's layer stack is not on this machine: {KIT_ITF}")
    return KIT_ITF


def run_ngspice(deck, folder, names):
    """Run `deck` (text) with ngspice -b in `folder` (no init files: plain R, L, C only) and return
    {name: float} for each `name` printed as "name = number". Fails the calling test when ngspice
    is missing, exits non-zero, reports an error, or leaves a name unprinted."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    proc = subprocess.run([exe, "-b", "-n", path], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        pytest.fail(f"ngspice exited {proc.returncode}:\n{log}")
    bad = [ln for ln in log.splitlines() if re.search(r"\berror\b", ln, re.I)]
    if bad:
        pytest.fail("ngspice reported errors:\n" + "\n".join(bad) + "\n--- log:\n" + log)
    out = {}
    for name in names:
        m = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
        if not m:
            pytest.fail(f"ngspice printed no {name}:\n{log}")
        out[name] = float(m.group(1))
    return out


def run_tool(script, *args, env=None):
    """Run a tool in tools/ as a subprocess from the project's root."""
    return subprocess.run([sys.executable, os.path.join(TOOLS, script), *args], capture_output=True,
                          text=True, env=env, cwd=ROOT)


def parse_figures(stdout):
    """{name: float} from "name = number" lines; any other line fails the calling test."""
    out = {}
    for ln in stdout.splitlines():
        name, eq, val = ln.partition(" = ")
        assert eq, f"not a 'name = number' line: {ln!r}"
        out[name] = float(val)
    return out


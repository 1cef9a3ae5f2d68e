"""Run an ngspice deck in batch and read the values it echoes as 'name = number'."""

import os
import re
import subprocess
import tempfile

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse(text):
    """Return the 'name = number' lines of ngspice output as a dict of floats, the last one winning."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(deck, workdir=None, timeout=1800):
    """Run a deck and return its echoed values; a failed run raises."""
    workdir = os.path.abspath(workdir or tempfile.mkdtemp(prefix="alltap-"))
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", log, re.M) or "simulation(s) aborted" in log:
        raise RuntimeError(f"ngspice failed in {workdir}")
    return parse(log)


def table(text, columns):
    """Rows of a 'wrdata' file as lists of floats, each row with exactly the given column count."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"expected {columns} columns, got {len(fields)}: {line!r}")
        rows.append([float(f) for f in fields])
    if not rows:
        raise ValueError("no rows")
    return rows

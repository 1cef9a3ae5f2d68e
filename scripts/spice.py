"""Run an ngspice deck in batch and read the values it echoes as 'name = number'."""

import os
import re
import subprocess
import tempfile

# the interpreter settings that signoff gives its runs (SPICE_USERINIT_DIR), for runs outside it:
# one thread, the kit's binned models without ngspice's parameter check, its own compatibility mode
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse(text):
    """Return the 'name = number' lines of ngspice output as a dict of floats, the last one winning."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def init(workdir):
    """Give a run folder signoff's interpreter settings, unless signoff already gives them."""
    if "SPICE_USERINIT_DIR" not in os.environ:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)


def run(deck, workdir=None, timeout=1800, settings=False):
    """Run a deck and return its echoed values; a failed run raises. settings gives it signoff's."""
    workdir = os.path.abspath(workdir or tempfile.mkdtemp(prefix="alltap-"))
    os.makedirs(workdir, exist_ok=True)
    if settings:
        init(workdir)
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


def batch(folder, deck):
    """Run a deck in batch in its own folder with signoff's settings; its log, CPU seconds and peak
    memory in GB. The log stays in run.log; a run that ngspice ends with an error status raises."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    init(folder)
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if status != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return text, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1e6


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

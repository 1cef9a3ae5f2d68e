"""The shortest bench of each analog block at the crossings that the ranges allow (kit.CROSSINGS).

For each crossing it prints, beside the three corners of the specification for comparison:
the charge-metered cell's VM, tr and line nonlinearity (scripts/vdc_table.py), the
track-and-hold's tracking error (bench/track.sp, row th_tracking) and the bias start-up
time (bench/startup.sp, row startup), each against its row's limit. The benches run outside
signoff, whose corners hold resistors and capacitors both high or both low, with the kit's
models loaded by scripts/kit.py.
"""

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import accuracy  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402
import vdc_table  # noqa: E402

ROOT = accuracy.ROOT
BENCHES = {"track": "err_lsb", "startup": "t_start_us"}
ROWS = {"track": "th_tracking", "startup": "startup"}
CONFIGURATION = ("signoff/alltap.limits.toml", "signoff/alltap.toml")


def limits(paths=CONFIGURATION):
    """The max of each bench's row, from the locked limits and the project's configuration."""
    found = {}
    for path in paths:
        with open(os.path.join(ROOT, path), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found[row["name"]] = row.get("max")
    missing = [row for row in ROWS.values() if found.get(row) is None]
    if missing:
        raise ValueError(f"no max for {', '.join(missing)}")
    return {name: found[row] for name, row in ROWS.items()}


def bench(name, corner, folder):
    with open(os.path.join(ROOT, "bench", f"{name}.sp")) as handle:
        values = spice.run(accuracy.standalone(handle.read(), corner), os.path.join(folder, name), settings=True)
    figure = BENCHES[name]
    if figure not in values:
        raise RuntimeError(f"{name} at {corner.name} printed no {figure}")
    return values[figure]


def one(corner, folder):
    folder = os.path.join(folder, corner.name)
    _, _, nl, vm, tr = vdc_table.corner_table(corner, os.path.join(folder, "vdc"))
    return {"vm": vm, "tr": tr, "nl": float(np.max(np.abs(nl))),
            **{name: bench(name, corner, folder) for name in BENCHES}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    bars = limits()
    corners = list(kit.CORNERS.values()) + list(kit.CROSSINGS.values())
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda c: one(c, args.out), corners))
    print("| corner or crossing | process | VDD V | T C | R, C | VM V | tr ps | line NL LSB | track err LSB | start-up us |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    misses = []
    for corner, r in zip(corners, results):
        print(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.rescap} | "
              f"{r['vm']:.3f} | {r['tr'] * 1e12:.0f} | {r['nl']:.2f} | {r['track']:.3f} | {r['startup']:.3f} |")
        misses += [f"{corner.name}: {ROWS[name]} {r[name]:.3g} over {bars[name]:g}" for name in BENCHES
                   if r[name] > bars[name]]
    print("misses: " + ("; ".join(misses) if misses else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""What the wake bench's segments change in a conversion, against one continuous run.

The reference is one run from the power-down operating point through the release and the
first sampled conversion of the wake bench, at the converter decks' step bound throughout.
Each candidate runs the idle stretch before that conversion at its own step bound and the
conversion from the node voltages at the end of the idle stretch, as `scripts/wake.py`
does. Both print the code position 32 + (OUTI - OUTR)/tu of the conversion, its arbiter
bits and its captured code, with CPU seconds. A candidate holds where its position lies
within 0.1 LSB of the reference with every bit the same (the accuracy bar of doc/cost.md).
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(__file__))
import accuracy  # noqa: E402
import benches  # noqa: E402
import fsdrift  # noqa: E402
import kit  # noqa: E402
import wake  # noqa: E402

IDLE = ("1n", "200p")  # candidate step bounds of the idle stretch


def includes(folder, corner):
    """Model header, kit cells and blocks of a run outside signoff."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(kit.header(kit.CORNERS[corner]))
    return [header, accuracy.CELLS] + [os.path.join(accuracy.ROOT, "spice", b + ".spice") for b in accuracy.BLOCKS]


def result(text, cpu):
    found = accuracy.parse(text)
    return {**found, "position": fsdrift.position(found["edges"]), "cpu": cpu}


def reference(folder, paths, sample):
    edge = wake.RELEASE + sample * 1000
    end = edge + benches.PERIOD + wake.TAIL
    control = accuracy.measures(edge, end, benches.SETTINGS["tmax"])
    text, _, cpu = wake.run(folder, wake.deck(("convert", 0, end, edge), paths, control=control))
    return result(text, cpu)


def segmented(folder, paths, sample, idle_tmax):
    edge = wake.RELEASE + sample * 1000
    idle = ("idle", 0, edge - wake.LEAD, None)
    _, state, cpu_idle = wake.run(os.path.join(folder, "idle"), wake.deck(idle, paths, tmax=idle_tmax), idle[2])
    convert = ("convert", edge - wake.LEAD, edge + benches.PERIOD + wake.TAIL, edge)
    length = convert[2] - convert[1]
    control = accuracy.measures(edge - convert[1], length, benches.SETTINGS["tmax"])
    text, _, cpu = wake.run(os.path.join(folder, "convert"), wake.deck(convert, paths, state, control=control))
    found = result(text, cpu)
    found["cpu_idle"] = cpu_idle
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--sample", type=float, default=wake.SAMPLES[0], help="us after the release")
    parser.add_argument("--idle", default=",".join(IDLE), help="candidate step bounds of the idle stretch")
    parser.add_argument("--folder", default=os.path.join(accuracy.ROOT, "build", "restart"))
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--reuse", action="store_true", help="take finished runs from the folder")
    args = parser.parse_args(argv)
    paths = includes(args.folder, args.corner)
    tasks = [("reference", None)] + [(f"idle_{t}", t) for t in args.idle.split(",") if t]

    def one(task):
        name, tmax = task
        folder = os.path.join(args.folder, name)
        kept = os.path.join(folder, "result.json")
        if args.reuse and os.path.exists(kept):
            with open(kept) as handle:
                return name, json.load(handle)
        found = reference(folder, paths, args.sample) if tmax is None else segmented(folder, paths, args.sample, tmax)
        with open(kept, "w") as handle:
            json.dump(found, handle)
        return name, found

    with ThreadPoolExecutor(max_workers=args.jobs or accuracy.jobs_for_memory()) as pool:
        results = dict(pool.map(one, tasks))
    ref = results["reference"]
    print(f"conversion {args.sample:g} us after the release at {args.corner}, input at the centre of code {wake.CODE}")
    print("| run | position | captured code | CPU s (idle, conversion) | holds |")
    print("|---|---|---|---|---|")
    for name, r in results.items():
        same = r["bits"] == ref["bits"] and r["captured"] == ref["captured"]
        holds = "reference" if name == "reference" else (
            "yes" if same and abs(r["position"] - ref["position"]) <= accuracy.TOLERANCE else "no")
        cpu = f"{r['cpu']:.0f}" if name == "reference" else f"{r['cpu_idle']:.0f}, {r['cpu']:.0f}"
        print(f"| {name} | {r['position']:.3f} | {r['captured'].count('1')} | {cpu} | {holds} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cost and accuracy of one conversion of the whole converter under candidate simulator settings.

Each input is converted once from the operating point at every setting. The fractional
code position 32 + (OUTI - OUTR)/tu, every arbiter decision and every captured bit are
compared with the reference setting, beside the CPU time and peak memory of the run.
A setting holds where the position is within 0.1 LSB of the reference at every input, and
a bit differs only where the reference's position lies within 0.1 LSB of that bit's
threshold (arbiter j trips at position j).
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(__file__))
import benches  # noqa: E402
import fsdrift  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CELLS = os.path.join(kit.PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
BLOCKS = ("alltap_bias", "alltap_ctl", "alltap_th", "alltap_core", "alltap_tdc", "alltap_afe")
CODES = (2, 9, 17, 46, 54, 61)
RUN = ("reference", "trap_40p", "trap_20p")  # the settings that doc/cost.md reports by default
SETTINGS = {
    "reference": ("trap trtol=1", "20p"),
    "trap_50p": ("trap", "50p"),
    "trap_40p": ("trap", "40p"),
    "trap_30p": ("trap", "30p"),
    "trap_100p": ("trap", "100p"),
    "gear_200p": ("gear", "200p"),
    "trap_trtol1_1n": ("trap trtol=1", "1n"),
    "trap_trtol1_200p": ("trap trtol=1", "200p"),
    "trap_trtol1_40p": ("trap trtol=1", "40p"),
    "trap_20p": ("trap", "20p"),
    "trap_25p": ("trap", "25p"),
}
TOLERANCE = 0.1
# reference of the fsdrift deck's step bound: each conversion ends once the last chain taps have fired
FSDRIFT_REFERENCE = "2.5p"
FSDRIFT_REFERENCE_END = 85
EDGES = ("xafe.outi", "xafe.outr", "xafe.xtdc.is31", "xafe.xtdc.if31", "xafe.xtdc.rs31", "xafe.xtdc.rf31")
CAPTURE = benches.T0 + benches.PERIOD
BLOCK_INCLUDE = re.compile(r'^\.include "\.\./spice/[^"]+"\n', re.M)


def measures(edge, end, tmax):
    """Control lines of a run that converts once from the clock edge at edge (ns) and echoes its
    edges, arbiter bits and captured bits; the run ends at end (ns) with the step bound tmax."""
    arbiters = benches.ARBITERS
    capture = edge + benches.PERIOD
    saves = " ".join(f"v({n})" for n in EDGES) + " " + " ".join(f"v(t{j}) v(q{j})" for j in arbiters)
    edges = "\n".join(f"meas tran e{k} when v({n})=$&h rise=1 from={edge:g}n" for k, n in enumerate(EDGES))
    bits = "\n".join(f"meas tran b{j} find v(t{j}) at={capture - 2:g}n" for j in arbiters)
    captured = "\n".join(f"meas tran c{j} find v(q{j}) at={capture + 5:g}n" for j in arbiters)
    return f"""save v(vdda) {saves}
{benches.tran(end, tmax)}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
{edges}
echo "edges $&e0 $&e1 $&e2 $&e3 $&e4 $&e5"
{bits}
echo "bits $&h {' '.join(f'$&b{j}' for j in arbiters)}"
{captured}
echo "captured $&h {' '.join(f'$&c{j}' for j in arbiters)}"
rusage all
"""


def conversion(code, method, tmax, corner="tt"):
    """A whole deck: one conversion of the centre of a code, with its edges and bits echoed."""
    control = measures(benches.T0, CAPTURE + 6, tmax)
    return standalone(benches.deck(f"alltap, one conversion of the centre of code {code}", benches.level(code),
                                    control=control, method=method), corner)


def standalone(body, corner="tt"):
    """A deck made runnable outside signoff: its includes of the project's blocks give way to the kit's
    models for the corner (a name in kit.CORNERS or a kit.Corner), the kit's cells and every block."""
    corner = kit.CORNERS[corner] if isinstance(corner, str) else corner
    title, rest = body.split("\n", 1)
    if not BLOCK_INCLUDE.search(rest):
        raise ValueError("the deck includes no block")
    includes = "".join(f".include {os.path.join(ROOT, 'spice', b + '.spice')}\n" for b in BLOCKS)
    return f"{title}\n{kit.header(corner)}.include {CELLS}\n{includes}{BLOCK_INCLUDE.sub('', rest)}"


def parse(text):
    """Edges, arbiter bits and captured bits from a run log; anything missing fails."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("edges", "bits", "captured"):
            continue
        try:
            values = [float(v) for v in fields[1:]]
        except ValueError:
            raise ValueError(f"unparsed line: {line!r}") from None
        if fields[0] == "edges":
            if len(values) != len(EDGES):
                raise ValueError(f"expected {len(EDGES)} edges: {line!r}")
            found["edges"] = tuple(values)
        else:
            if len(values) != len(benches.ARBITERS) + 1:
                raise ValueError(f"expected a level and {len(benches.ARBITERS)} bits: {line!r}")
            level, bits = values[0], values[1:]
            found[fields[0]] = "".join("1" if v > level else "0" for v in bits)
    missing = {"edges", "bits", "captured"} - set(found)
    if missing:
        raise ValueError(f"no {', '.join(sorted(missing))} in the log")
    return found


def run(folder, text):
    """Run a deck in batch; its log text, CPU seconds and peak memory in GB. A failed run raises."""
    text, cpu, memory = spice.batch(folder, text)
    with open(os.path.join(folder, "usage.txt"), "w") as handle:
        handle.write(f"{cpu} {memory}\n")
    return text, cpu, memory


def earlier(folder):
    """The log, CPU seconds and peak memory of a finished earlier run in folder, or None."""
    try:
        with open(os.path.join(folder, "run.log")) as log, open(os.path.join(folder, "usage.txt")) as usage:
            text = log.read()
            cpu, memory = (float(v) for v in usage.read().split())
    except (OSError, ValueError):
        return None
    return text, cpu, memory


def stray_bits(bits, reference_bits, reference_position):
    """Arbiters (1 to 63) that decide otherwise than the reference's although the reference's
    position lies more than the tolerance from their threshold."""
    if len(bits) != len(reference_bits):
        raise ValueError("bit strings of different lengths")
    return [j for j, (a, b) in enumerate(zip(bits, reference_bits), start=1)
            if a != b and abs(reference_position - j) > TOLERANCE]


def judge(results, reference="reference"):
    """For each setting, whether it holds against the reference at every input, and its worst position error."""
    verdict = {}
    for setting, by_code in results.items():
        worst, same = 0.0, True
        for code, result in by_code.items():
            ref = results[reference][code]
            worst = max(worst, abs(result["position"] - ref["position"]))
            for key in ("bits", "captured"):
                same = same and not stray_bits(result[key], ref[key], ref["position"])
        verdict[setting] = (worst <= TOLERANCE and same, worst)
    return verdict


def fsdrift_deck(corner, tmax, end=None):
    """The fsdrift deck at a step bound, runnable outside signoff at a kit.Corner."""
    return standalone(benches.fsdrift(tmax, end), corner)


def fsdrift_result(text):
    """Positions at the row's condition and at 1.8 V and 27 C, and the drift between them, from a run log."""
    found = fsdrift.parse(text)
    row, nominal = fsdrift.position(found["row"][1]), fsdrift.position(found["nominal"][1])
    return {"row": row, "nominal": nominal, "drift": row - nominal, "codes": (found["row"][0], found["nominal"][0])}


def judge_fsdrift(results, reference):
    """For each bound, whether both positions and the drift lie within the tolerance of the reference's,
    and the worst of the three differences."""
    ref = results[reference]
    verdict = {}
    for bound, result in results.items():
        worst = max(abs(result[key] - ref[key]) for key in ("row", "nominal", "drift"))
        verdict[bound] = (worst <= TOLERANCE, worst)
    return verdict


def fsdrift_main(args):
    from concurrent.futures import ThreadPoolExecutor

    process, rescap, vdd, temp = args.fsdrift.split(":")
    corner = kit.Corner(f"{process}_{rescap}", process, float(vdd), float(temp), rescap)
    bounds = [b for b in args.bounds.split(",") if b != FSDRIFT_REFERENCE] + [FSDRIFT_REFERENCE]

    def one(bound):
        end = FSDRIFT_REFERENCE_END if bound == FSDRIFT_REFERENCE else None
        folder = os.path.join(args.folder, f"fsdrift_{corner.name}_{vdd}_{temp}_{bound}")
        found = earlier(folder) if args.reuse else None
        text, cpu, memory = found or run(folder, fsdrift_deck(corner, bound, end))
        return bound, {**fsdrift_result(text), "cpu": cpu, "memory": memory}

    with ThreadPoolExecutor(max_workers=args.jobs or jobs_for_memory()) as pool:
        results = dict(pool.map(one, bounds))
    print(f"{process} transistors, {rescap} passives, {vdd} V and {temp} C against 1.8 V and 27 C")
    print("| step bound | position | position at 1.8 V, 27 C | drift | codes | CPU s | memory GB |")
    print("|---|---|---|---|---|---|---|")
    for bound in bounds:
        r = results[bound]
        codes = "edges only" if bound == FSDRIFT_REFERENCE else f"{r['codes'][0]}, {r['codes'][1]}"
        print(f"| {bound} | {r['row']:.3f} | {r['nominal']:.3f} | {r['drift']:+.3f} | {codes} | {r['cpu']:.0f} | {r['memory']:.2f} |")
    for bound, (holds, worst) in judge_fsdrift(results, FSDRIFT_REFERENCE).items():
        if bound != FSDRIFT_REFERENCE:
            print(f"{bound}: within {worst:.3f} LSB of the reference, {'holds' if holds else 'fails'}")
    return 0


def jobs_for_memory(per_run_gb=4.3):
    """Runs that fit side by side in the memory available now, at least one."""
    with open("/proc/meminfo") as handle:
        info = dict(line.split(":", 1) for line in handle)
    available = int(info["MemAvailable"].split()[0]) / 1e6
    return max(1, min(os.cpu_count() or 1, int(available // per_run_gb)))


def main(argv=None):
    from concurrent.futures import ThreadPoolExecutor

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    parser.add_argument("--settings", default=",".join(RUN))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "accuracy"))
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--reuse", action="store_true", help="take finished runs already in the folder")
    parser.add_argument("--fsdrift", metavar="PROCESS:RESCAP:VDD:TEMP",
                        help="judge the fsdrift deck's step bounds at one die and condition instead")
    parser.add_argument("--bounds", default="20p,10p,5p", help="step bounds of the fsdrift deck")
    args = parser.parse_args(argv)
    if args.fsdrift:
        return fsdrift_main(args)
    codes = [int(c) for c in args.codes.split(",")]
    settings = args.settings.split(",")
    if "reference" not in settings:
        parser.error("the reference setting must be among those run")
    unknown = set(settings) - set(SETTINGS)
    if unknown:
        parser.error(f"unknown settings: {', '.join(sorted(unknown))}")

    def one(task):
        setting, code = task
        method, tmax = SETTINGS[setting]
        folder = os.path.join(args.folder, f"{setting}_{code}")
        found = earlier(folder) if args.reuse else None
        text, cpu, memory = found or run(folder, conversion(code, method, tmax))
        found = parse(text)
        return setting, code, {**found, "position": fsdrift.position(found["edges"]), "cpu": cpu, "memory": memory}

    tasks = [(s, c) for s in settings for c in codes]
    results = {s: {} for s in settings}
    with ThreadPoolExecutor(max_workers=args.jobs or jobs_for_memory()) as pool:
        for setting, code, result in pool.map(one, tasks):
            results[setting][code] = result

    print("| setting | code | position | captured code | CPU s | memory GB |")
    print("|---|---|---|---|---|---|")
    for setting in settings:
        for code in codes:
            r = results[setting][code]
            print(f"| {setting} | {code} | {r['position']:.3f} | {r['captured'].count('1')} | {r['cpu']:.0f} | {r['memory']:.2f} |")
    for setting, (holds, worst) in judge(results).items():
        print(f"{setting}: position within {worst:.3f} LSB of the reference, {'holds' if holds else 'fails'}")
        for code in codes:
            r, ref = results[setting][code], results["reference"][code]
            if r["bits"] != ref["bits"]:
                print(f"  code {code} arbiters {r['bits']} against {ref['bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

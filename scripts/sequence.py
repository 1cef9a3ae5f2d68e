"""Several conversions of the whole converter in one run, one after another at 10 MS/s.

For each conversion the run prints the captured code, the code position 32 + (OUTI - OUTR)/tu,
the Vernier step tu, the reference line delay from START, and the bias and held voltages
as START rises. The first conversion starts from the operating point with nothing to
recharge; a converter without memory gives it the same position as the ones after it.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import accuracy  # noqa: E402
import benches  # noqa: E402
import fsdrift  # noqa: E402
import kit  # noqa: E402

PROBES = ("xafe.nb", "xafe.nbc", "xafe.vh", "xafe.vhr", "vref", "vin")


def deck(codes, corner="tt"):
    """A whole deck converting each code's centre once, with one 'conversion' line echoed for each."""
    saves = " ".join(f"v({n})" for n in accuracy.EDGES + PROBES) + " v(xafe.start) " + " ".join(
        f"v(q{j})" for j in benches.ARBITERS)
    lines = [f"save v(vdda) {saves}", benches.tran(benches.T0 + len(codes) * benches.PERIOD + 10),
             "meas tran vddv find v(vdda) at=1n", "let h = vddv / 2", f"let qsum = {benches.ones('q')}"]
    for k in range(len(codes)):
        start, end = benches.T0 + k * benches.PERIOD, benches.T0 + (k + 1) * benches.PERIOD
        window = f"from={start}n to={end}n"
        lines.append(f"meas tran s{k} when v(xafe.start)=$&h rise=1 {window}")
        lines += [f"meas tran e{k}_{i} when v({n})=$&h rise=1 {window}" for i, n in enumerate(accuracy.EDGES)]
        lines += [f"meas tran p{k}_{i} find v({n}) when v(xafe.start)=$&h rise=1 {window}"
                  for i, n in enumerate(PROBES)]
        lines.append(f"meas tran c{k} find qsum at={end + 5}n")
        values = [f"$&c{k}", f"$&s{k}"] + [f"$&e{k}_{i}" for i in range(len(accuracy.EDGES))] + [
            f"$&p{k}_{i}" for i in range(len(PROBES))]
        lines.append(f"echo conversion {k} {codes[k]} " + " ".join(values))
    body = benches.deck("alltap, conversions one after another", benches.steps(codes), control="\n".join(lines) + "\n")
    return accuracy.standalone(body, corner)


def parse(text, count):
    """The conversion lines of a run log, in order; a missing, repeated or garbled one fails."""
    width = 4 + len(accuracy.EDGES) + len(PROBES)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "conversion":
            continue
        try:
            values = [float(v) for v in fields[1:]]
        except ValueError:
            raise ValueError(f"unparsed line: {line!r}") from None
        if len(values) != width:
            raise ValueError(f"expected {width} values: {line!r}")
        index = int(values[0])
        if index in found:
            raise ValueError(f"conversion {index} printed twice")
        edges = tuple(values[4:4 + len(accuracy.EDGES)])
        probes = dict(zip(PROBES, values[4 + len(accuracy.EDGES):]))
        found[index] = {"input": int(values[1]), "code": round(values[2]), "start": values[3],
                        "edges": edges, "probes": probes}
    missing = set(range(count)) - set(found)
    if missing:
        raise ValueError(f"no line for conversion {', '.join(map(str, sorted(missing)))}")
    return [found[k] for k in range(count)]


def summary(conversion):
    """Position, Vernier step, reference line delay and held errors of one parsed conversion."""
    t_outi, t_outr, t_is, t_if, t_rs, t_rf = conversion["edges"]
    probes = conversion["probes"]
    return {
        "position": fsdrift.position(conversion["edges"]),
        "tu_ps": ((t_is - t_if) + (t_rs - t_rf)) / (2 * fsdrift.STAGES) * 1e12,
        "line_ns": (t_outr - conversion["start"]) * 1e9,
        "vh_mv": (probes["xafe.vh"] - probes["vin"]) * 1e3,
        "vhr_mv": (probes["xafe.vhr"] - probes["vref"]) * 1e3,
        "nbc": probes["xafe.nbc"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--codes", default="46,46,46")
    parser.add_argument("--folder", default=os.path.join(accuracy.ROOT, "build", "sequence"))
    args = parser.parse_args(argv)
    codes = [int(c) for c in args.codes.split(",")]
    folder = os.path.join(args.folder, f"{args.corner}_{'_'.join(map(str, codes))}")
    text, cpu, memory = accuracy.run(folder, deck(codes, args.corner))
    print("| conversion | input code | code | position | tu ps | reference line ns | VH - VIN mV | VHR - VREF mV | NBC V |")
    print("|---|---|---|---|---|---|---|---|---|")
    for k, conversion in enumerate(parse(text, len(codes))):
        s = summary(conversion)
        print(f"| {k} | {conversion['input']} | {conversion['code']} | {s['position']:.2f} | {s['tu_ps']:.1f} | "
              f"{s['line_ns']:.3f} | {s['vh_mv']:.2f} | {s['vhr_mv']:.2f} | {s['nbc']:.3f} |")
    print(f"{cpu:.0f} CPU s, {memory:.2f} GB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

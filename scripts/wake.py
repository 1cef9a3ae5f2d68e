"""Wake-up bench of the whole converter, run by signoff as a command bench.

The converter is released from power-down at RELEASE and converts the centre of code 61 at
the instants SAMPLES after the release, with the clock held low in between. Its settled code
comes from a conversion from the operating point with PD low, which stands for as long a
settle as one likes. The figure, t_wake_us, runs from the release to the first sampled
conversion from which every later one lies within 1 LSB of the settled code.

A run of ngspice keeps one step bound from start to end, so a single run would spend on
microseconds of idle time the 20 ps step that a conversion needs. The bench therefore runs
in segments, each a run of its own: every idle stretch with IDLE_TMAX, every sampled
conversion with the converter decks' bound (benches.SETTINGS), from LEAD before its clock
edge to TAIL after the edge that captures it. Each segment starts from the node voltages at
the end of the one before, given as .ic of every circuit node without uic, so that the
operating point of the new run holds them; the devices' internal body nodes (m.*) are
left to that operating point. `scripts/restart.py` measures what the restart and the idle
step bound change against one continuous run at the converter's bound (doc/cost.md).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import benches  # noqa: E402
import spice  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RELEASE = 100  # ns, power-down release in the first segment
SAMPLES = (0.5, 1.0, 1.5, 2.0, 3.0)  # us after the release
LEAD = 2  # ns, a conversion segment starts this long before its clock edge
TAIL = 10  # ns, and ends this long after the edge that captures the code
IDLE_TMAX = "1n"  # step bound of the idle segments, chosen against a continuous run (doc/cost.md)
WINDOW = 1  # ns at the end of a segment whose every node voltage is written
CODE = 61  # input at the centre of this code
BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1")  # the bench's clock buffers and capture flops
SOURCE_NODES = {"vdda", "vddd", "refs", "ins", "clks", "pds", "0"}  # held by the bench's sources in every segment


def wake_time(release, conversions, settled, tolerance=1):
    """Seconds from release to the first conversion that stays settled.

    conversions maps the conversion number (1 to N) to (code, instant). Where the last
    conversion is still off, the figure runs to its instant, as a lower bound.
    """
    if not conversions:
        raise ValueError("no conversions")
    numbers = sorted(conversions)
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError("conversions must be numbered 1 to N without gaps")
    times = [conversions[k][1] for k in numbers]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("instants must rise with the conversion number")
    first_good = 1
    for k in numbers:
        if abs(conversions[k][0] - settled) > tolerance:
            first_good = k + 1
    if first_good > numbers[-1]:
        return conversions[numbers[-1]][1] - release
    return max(conversions[first_good][1] - release, 0.0)


def plan(samples=SAMPLES, release=RELEASE, lead=LEAD, tail=TAIL):
    """Segments (kind, start, end, edge) in ns: idle stretches and a conversion around each sampled edge."""
    segments, t = [], 0.0
    for sample in samples:
        edge = release + sample * 1000
        if edge - lead <= t:
            raise ValueError(f"the sample at {sample} us overlaps the segment before it")
        segments.append(("idle", t, edge - lead, None))
        t = edge + benches.PERIOD + tail
        segments.append(("convert", edge - lead, t, edge))
    return segments


def ns(value):
    return f"{value:.6g}n"


def deck(segment, includes, state=None, tmax=None, control=None, release=RELEASE):
    """One segment's deck. Times inside it run from the segment's start.

    Without a state the segment starts from the operating point (with PD high if the release
    lies ahead of it, as after a long power-down, and PD low where release is None); with one,
    from those node voltages.
    """
    kind, start, end, edge = segment
    length = end - start
    if release is not None and release > start:
        at = release - start
        pd = f"PWL(0 {{vdd}} {ns(at)} {{vdd}} {ns(at + 0.2)} 0)"
    else:
        pd = "0"
    clock = "0"
    if edge is not None:
        clock = f"PWL({benches.gated_clock('{vdd}', [edge - start, edge - start + benches.PERIOD])})"
    tmax = tmax or (IDLE_TMAX if kind == "idle" else benches.SETTINGS["tmax"])
    body = benches.circuit(benches.level(CODE), pd=pd, clock=clock, disarmed=state is None)
    if state is not None:
        body += "\n* the node voltages at the end of the segment before\n" + "\n".join(ic_lines(state)) + "\n"
    if control is None:
        control = f"""save all
tran {tmax} {ns(length)} {ns(length - WINDOW)} {tmax}
set filetype=ascii
write state.raw
"""
    lines = [f"alltap wake-up, {kind} segment from {start:g} ns to {end:g} ns", "* written by scripts/wake.py"]
    lines += [f".include {path}" for path in includes]
    lines += [f".option klu method={benches.SETTINGS['method']}", "", body, ".control", "set num_threads=1",
              control.rstrip("\n"), ".endc", ".end", ""]
    return "\n".join(lines)


def ic_lines(state):
    """.ic lines for every circuit node of a state, leaving out source-held and device-internal nodes."""
    lines = []
    for name, value in state.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.startswith("m.") or node in SOURCE_NODES:
            continue
        lines.append(f".ic v({node})={value:.12g}")
    if not lines:
        raise ValueError("the state holds no circuit node")
    return lines


def read_raw(text):
    """The variable names and the values at the last point of an ngspice ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError("not an ngspice ASCII raw file") from None
    names = []
    for line in lines[first:first + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"unparsed variable line: {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise ValueError(f"unparsed value line: {line!r}") from None
        if len(fields) not in (1, 2):
            raise ValueError(f"unparsed value line: {line!r}")
    if points < 1 or len(numbers) != count * points:
        raise ValueError(f"expected {points} points of {count} values, found {len(numbers)} values")
    return dict(zip(names, numbers[-count:]))


def code(state, supply):
    """The count of capture flops set in a state."""
    try:
        return sum(state[f"v(q{j})"] > supply / 2 for j in benches.ARBITERS)
    except KeyError as missing:
        raise ValueError(f"the state lacks {missing}") from None


def subckts(text, names):
    """The .subckt blocks of the named cells in a netlist's text; a missing one fails."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if current is None and len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in names:
            current = [line]
            found[fields[1]] = current
        elif current is not None:
            current.append(line)
            if fields and fields[0].lower() == ".ends":
                current = None
    missing = [n for n in names if n not in found]
    if missing or current is not None:
        raise ValueError(f"no complete subcircuit for {', '.join(missing) or 'the last cell'}")
    return "\n".join("\n".join(found[n]) for n in names) + "\n"


def run(folder, text, end=None):
    """Run a deck in batch: its log, the state at its end (where end, in ns, is given) and CPU seconds.

    A failed run, or one whose state stops short of end, raises.
    """
    raw = os.path.join(folder, "state.raw")
    if os.path.exists(raw):
        os.remove(raw)
    text, cpu, _ = spice.batch(folder, text)
    state = None
    if end is not None:
        if not os.path.exists(raw):
            raise RuntimeError(f"the run in {folder} wrote no state")
        with open(raw) as handle:
            state = read_raw(handle.read())
        if abs(state["time"] - end * 1e-9) > 1e-6 * end * 1e-9:
            raise RuntimeError(f"the run in {folder} stopped at {state['time']:.6g} s, not at {end} ns")
    return text, state, cpu


# the conversion from the operating point with PD low that gives the settled code
SETTLED = ("convert", 0, benches.T0 + benches.PERIOD + TAIL, benches.T0)


def main():
    folder, supply = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kit_cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                             "spice", "sky130_fd_sc_hd.spice")
    with open(netlist) as handle:
        defined = {l.split()[1] for l in handle if l.lower().startswith(".subckt")}
    needed = [c for c in BENCH_CELLS if c not in defined]
    cells = os.path.join(folder, "bench_cells.spice")
    with open(kit_cells) as source, open(cells, "w") as handle:
        handle.write("* the bench's own kit cells, taken from the kit's netlist by scripts/wake.py\n")
        handle.write(subckts(source.read(), needed) if needed else "")
    includes = [header, netlist, cells, os.path.join(ROOT, "spice", "alltap_afe.spice")]

    _, state, cpu = run(os.path.join(folder, "settled"), deck(SETTLED, includes, release=None), SETTLED[2])
    settled = code(state, supply)
    print(f"settled code {settled} (from the operating point with PD low, {cpu:.0f} CPU s)", flush=True)

    conversions, state, total = {}, None, cpu
    for k, segment in enumerate(plan()):
        kind, start, end, edge = segment
        _, state, cpu = run(os.path.join(folder, f"segment{k}"), deck(segment, includes, state), end - start)
        total += cpu
        if kind == "convert":
            number = len(conversions) + 1
            conversions[number] = (code(state, supply), edge * 1e-9)
            print(f"conversion {number} at {(edge - RELEASE) / 1000:g} us after the release: code "
                  f"{conversions[number][0]} ({cpu:.0f} CPU s)", flush=True)
        else:
            print(f"idle from {start:g} ns to {end:g} ns ({cpu:.0f} CPU s)", flush=True)
    print(f"total {total:.0f} CPU s")
    print(f"t_wake_us = {wake_time(RELEASE * 1e-9, conversions, settled) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

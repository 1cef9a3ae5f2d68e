"""Figures of the DC bench: code errors after an endpoint fit, the capture margin, the
shortest time from a clock edge to the first change of T[63:1], and the code position of
every conversion.

The deck writes the count of set capture flops, the count of set arbiter outputs and
the clock with wrdata; each conversion is read 5 ns after the clock edge that
captures it, and its margin is the time from the last arbiter that set to that edge.

A second file holds the two line outputs and the first and last taps of the reference
pair of chains. The position of a conversion is 32 + (OUTI - OUTR)/tu, with tu the mean
Vernier step of the same conversion, ((RS31 - RF31) - (RS1 - RF1))/30, and its captured
code should lie in [code, code + 1).

The judged code error (err_lsb) is taken against the endpoint line of the converter's
transfer, drawn through the positions of the first and last inputs: the position keeps moving
where the code clips at 0 or 63, so this line does not carry a clipped end code's error into
the middle codes. An input's point on that line names its ideal code, and the error is how far
the point lies outside the captured code's interval, so that it exceeds 1 only where the code
is more than one code from the ideal one. The largest distance of a position from the line
(pos_line_lsb) and the error against the line through the first and last captured codes
(err_lsb_end_codes) are printed beside it.
"""

import argparse
import os
import sys

import numpy as np

CODES = (2, 9, 17, 24, 32, 39, 46, 54, 61)
LSB_MV = 9.375
EDGES = ("outi", "outr", "rs1", "rf1", "rs31", "rf31")
FIRST_TAP, LAST_TAP = 1, 31


def endpoint_errors(ideal, measured):
    """Code errors against the straight line through the first and last measured codes."""
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if ideal.shape != measured.shape or ideal.size < 3:
        raise ValueError("need at least three codes, as many measured as ideal")
    if ideal[-1] == ideal[0]:
        raise ValueError("the end codes must differ")
    gain = (measured[-1] - measured[0]) / (ideal[-1] - ideal[0])
    fit = measured[0] + gain * (ideal - ideal[0])
    return measured - fit


def transfer_line(ideal, first_place, last_place):
    """Each input's position on the endpoint line of the transfer, through the end inputs' positions.

    The inputs lie one nominal LSB apart per ideal code, so the line is straight in the ideal codes."""
    ideal = np.asarray(ideal, dtype=float)
    if ideal.size < 3:
        raise ValueError("need at least three codes")
    if not (np.isfinite(first_place) and np.isfinite(last_place)):
        raise ValueError("the end positions must be numbers")
    if not last_place > first_place or not ideal[-1] > ideal[0]:
        raise ValueError(f"the end positions {first_place:.3f} and {last_place:.3f} do not rise with the input")
    return first_place + (last_place - first_place) * (ideal - ideal[0]) / (ideal[-1] - ideal[0])


def transfer_errors(ideal, codes, first_place, last_place, top=63):
    """Code errors against the endpoint line of the transfer, through the end inputs' positions.

    An input whose point on the line lies in [c, c + 1) should read code c (code 0 below 1 and code
    top from top on). The error is how far that point lies outside the captured code's interval:
    0 for the ideal code, between 0 and 1 for a code one too high (positive) or too low (negative),
    and more than 1 only for a code more than one away from the ideal one."""
    codes = np.asarray(codes, dtype=float)
    line = transfer_line(ideal, first_place, last_place)
    if codes.shape != line.shape:
        raise ValueError("need as many captured codes as ideal ones")
    low = np.where(codes <= 0, -np.inf, codes)
    high = np.where(codes >= top, np.inf, codes + 1)
    return np.where(line < low, codes - line, np.where(line >= high, high - line, 0.0))


def rising_edges(time, signal, level):
    """Times at which a sampled signal rises through a level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    frac = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + frac * (time[index + 1] - time[index])


def read_columns(path):
    """Time, capture count, arbiter count and clock from the deck's file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected wrdata of three vectors, got shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def conversions(time, captured, arbiters, clock, vdd, count, read_delay=5e-9):
    """Codes and margins of the first count conversions, in the order they were taken."""
    edges = rising_edges(time, clock, vdd / 2)
    if len(edges) < count + 1:
        raise ValueError(f"only {len(edges)} clock edges for {count} conversions")
    codes, margins = [], []
    for i in range(count):
        start, capture = edges[i], edges[i + 1]
        codes.append(int(round(float(np.interp(capture + read_delay, time, captured)))))
        window = (time > start) & (time < capture)
        steps = np.nonzero(np.diff(np.round(arbiters[window])) > 0)[0]
        if steps.size == 0:
            margins.append(capture - start)
        else:
            margins.append(capture - time[window][steps[-1] + 1])
    return codes, margins


def first_changes(time, arbiters, clock, vdd):
    """Time from each rising clock edge to the first change of the arbiter count after it.

    The count is a step function sampled at the simulator's points, so a change is dated at the
    last point that still holds the old count, which errs short, as a hold constraint wants.
    Clock periods in which the count never changes give no value. The first edge is left out,
    because the lines fire once from the operating point just before it."""
    time = np.asarray(time, dtype=float)
    count = np.round(np.asarray(arbiters, dtype=float))
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < 2:
        raise ValueError("fewer than two clock edges")
    delays = []
    for i, edge in enumerate(edges[1:], start=1):
        end = edges[i + 1] if i + 1 < edges.size else time[-1]
        window = np.nonzero((time >= edge) & (time < end))[0]
        if window.size < 2:
            continue
        old = count[window[0]]
        moved = np.nonzero(count[window] != old)[0]
        if moved.size:
            delays.append(time[window[moved[0] - 1]] - edge)
    if not delays:
        raise ValueError("the arbiter count never changes after a clock edge")
    return delays


def read_edges(path):
    """Time and the waveforms of EDGES, in that column order, from the deck's second file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(EDGES) or data.shape[0] < 10:
        raise ValueError(f"{path}: expected wrdata of {len(EDGES)} vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not numbers")
    if np.any(data[:, 0::2] != data[:, [0]]):
        raise ValueError(f"{path}: the time columns disagree")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(EDGES)}


def position(times):
    """Code position and Vernier step from a conversion's edge times, keyed as EDGES."""
    first = times["rs1"] - times["rf1"]
    last = times["rs31"] - times["rf31"]
    step = (last - first) / (LAST_TAP - FIRST_TAP)
    if not step > 0:
        raise ValueError(f"the Vernier step is {step}, not positive")
    return 32 + (times["outi"] - times["outr"]) / step, step


def positions(time, waves, clock_edges, level, count):
    """Position, step and OUTI - OUTR of the first count conversions, each from its own clock period.

    The lines also fire from the operating point before the first clock edge, and each node must
    rise exactly once in every period, so that firing cannot be taken for a conversion's edge."""
    if len(clock_edges) < count + 1:
        raise ValueError(f"only {len(clock_edges)} clock edges for {count} conversions")
    crossings = {name: rising_edges(time, waves[name], level) for name in EDGES}
    found = []
    for i in range(count):
        start, stop = clock_edges[i], clock_edges[i + 1]
        times = {}
        for name in EDGES:
            inside = crossings[name][(crossings[name] > start) & (crossings[name] < stop)]
            if inside.size != 1:
                raise ValueError(f"conversion {i + 1}: {inside.size or 'no'} rising edges of {name} between "
                                 f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
            times[name] = float(inside[0])
        found.append((*position(times), times["outi"] - times["outr"]))
    return found


def code_gap(codes, places):
    """Largest distance of a position from its code's interval [code, code + 1), 0 when all lie inside."""
    if len(codes) != len(places) or not codes:
        raise ValueError("need as many positions as codes")
    return max(max(code - place, place - (code + 1), 0.0) for code, place in zip(codes, places))


def converter_lsb_mv(ideal, places):
    """The LSB that the end inputs' positions give, from inputs one nominal LSB_MV apart per code."""
    span = places[-1] - places[0]
    if not span > 0:
        raise ValueError(f"the end positions {places[0]:.3f} and {places[-1]:.3f} do not rise")
    return (ideal[-1] - ideal[0]) * LSB_MV / span


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dc.txt"))
    parser.add_argument("--edges", help="the deck's second file (default: dc_edges.txt beside path)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("no supply given (--vdd or SIGNOFF_VDD)")
    ideal = [int(c) for c in args.codes.split(",")]
    edges_path = args.edges or os.path.join(os.path.dirname(args.path), "dc_edges.txt")

    # everything is read before anything is printed, so a run that cannot be read leaves no figures
    try:
        time, captured, arbiters, clock = read_columns(args.path)
        codes, margins = conversions(time, captured, arbiters, clock, vdd=args.vdd, count=len(ideal))
        changes = first_changes(time, arbiters, clock, args.vdd)
        errors = endpoint_errors(ideal, codes)
        edge_time, waves = read_edges(edges_path)
        clock_edges = rising_edges(time, clock, args.vdd / 2)
        found = positions(edge_time, waves, clock_edges, args.vdd / 2, len(ideal))
        places = [place for place, _, _ in found]
        steps = [step for _, step, _ in found]
        gap = code_gap(codes, places)
        lsb = converter_lsb_mv(ideal, places)
        judged = transfer_errors(ideal, codes, places[0], places[-1])
        line_gap = np.max(np.abs(np.asarray(places) - transfer_line(ideal, places[0], places[-1])))
    except ValueError as error:
        print(f"dcfit: {error}", file=sys.stderr)
        return 1

    print("codes: " + " ".join(map(str, codes)))
    for code_in, code, (place, step, lag) in zip(ideal, codes, found):
        print(f"centre of code {code_in}: code {code}, position {place:.3f}, margins {place - code:.3f} "
              f"and {code + 1 - place:.3f} LSB to the code's edges, OUTI - OUTR {lag * 1e12:.1f} ps, "
              f"tu {step * 1e12:.2f} ps")
    print(f"err_lsb = {np.max(np.abs(judged)):.4g}")
    print(f"err_lsb_end_codes = {np.max(np.abs(errors)):.4g}")
    print(f"pos_line_lsb = {line_gap:.4g}")
    print(f"margin_ns = {min(margins) * 1e9:.4g}")
    print(f"therm_min_delay_ns = {min(changes) * 1e9:.4g}")
    for code_in, place in zip(ideal, places):
        print(f"pos_{code_in} = {place:.5g}")
    print(f"lsb_mv = {lsb:.4g}")
    print(f"pos_code_gap = {gap:.4g}")
    print(f"tu_ps_min = {min(steps) * 1e12:.4g}")
    print(f"tu_ps_max = {max(steps) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

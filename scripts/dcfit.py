"""Figures of the DC bench: code errors after an endpoint fit, the capture margin, and the
shortest time from a clock edge to the first change of T[63:1].

The deck writes the count of set capture flops, the count of set arbiter outputs and
the clock with wrdata; each conversion is read 5 ns after the clock edge that
captures it, and its margin is the time from the last arbiter that set to that edge.
"""

import argparse
import os
import sys

import numpy as np

CODES = (2, 9, 17, 24, 32, 39, 46, 54, 61)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dc.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("no supply given (--vdd or SIGNOFF_VDD)")
    ideal = [int(c) for c in args.codes.split(",")]
    time, captured, arbiters, clock = read_columns(args.path)
    codes, margins = conversions(time, captured, arbiters, clock, vdd=args.vdd, count=len(ideal))
    changes = first_changes(time, arbiters, clock, args.vdd)
    errors = endpoint_errors(ideal, codes)
    print("codes: " + " ".join(map(str, codes)))
    print(f"err_lsb = {np.max(np.abs(errors)):.4g}")
    print(f"margin_ns = {min(margins) * 1e9:.4g}")
    print(f"therm_min_delay_ns = {min(changes) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Full-scale drift from the edges that the fsdrift deck prints.

For each condition the deck prints the captured code and the rising-edge times of the
two line outputs and of the last taps of the four chains. The code position is
32 + (t_OUTI - t_OUTR) / tu, with tu the mean Vernier step of the same conversion,
so that it keeps moving where the code clips at 63.
"""

import math
import os
import sys

STAGES = 31


def position(edges):
    """Code position from (t_outi, t_outr, t_is31, t_if31, t_rs31, t_rf31)."""
    t_outi, t_outr, t_is, t_if, t_rs, t_rf = edges
    step = ((t_is - t_if) + (t_rs - t_rf)) / (2 * STAGES)
    if not step > 0:
        raise ValueError(f"the Vernier step is {step}, not positive")
    return 32 + (t_outi - t_outr) / step


def drift(row, nominal):
    """The larger of the position change and the captured code change, both in LSB.

    Each argument is (code, edges). A nominal code that disagrees with its own position
    by more than 1 LSB means that the arbiters or the capture failed, which fails the bench.
    """
    (code_row, edges_row), (code_nom, edges_nom) = row, nominal
    pos_row, pos_nom = position(edges_row), position(edges_nom)
    expected = min(max(math.floor(pos_nom), 0), 63)
    if abs(code_nom - expected) > 1:
        raise ValueError(f"the 1.8 V, 27 C code {code_nom} disagrees with its position {pos_nom:.2f}")
    return max(abs(pos_row - pos_nom), abs(code_row - code_nom)), pos_row, pos_nom


def parse(text):
    """The two 'edges CONDITION CODE T0..T5' lines of a run log, as {condition: (code, edges)}."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 9 or fields[0] != "edges":
            continue
        try:
            values = [float(v) for v in fields[2:]]
        except ValueError:
            raise ValueError(f"unparsed line: {line!r}") from None
        found[fields[1]] = (round(values[0]), tuple(values[1:]))
    missing = {"row", "nominal"} - set(found)
    if missing:
        raise ValueError(f"no edges for {', '.join(sorted(missing))}")
    return found


def main(argv=None):
    path = (argv or sys.argv[1:] or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")])[0]
    with open(path) as handle:
        found = parse(handle.read())
    value, pos_row, pos_nom = drift(found["row"], found["nominal"])
    print(f"codes: {found['row'][0]} at the row, {found['nominal'][0]} at 1.8 V and 27 C")
    print(f"positions: {pos_row:.3f} at the row, {pos_nom:.3f} at 1.8 V and 27 C")
    print(f"drift_lsb = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

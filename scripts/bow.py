"""Bow of the Vernier thresholds from the tap edges that the bow deck prints.

Threshold k is the lag of the slow chain's tap k behind the fast chain's, both fed by the
same line output, so it is the sum of the first k stage steps. The bow is the largest
distance of the thresholds from the straight line through the first and the last, in
mean steps, which is how far the chain pair alone bends the converter's transfer.
"""

import os
import sys

STAGES = 31


def parse(text, stages=STAGES):
    """Slow and fast edge times of taps 1 to stages from 'tap K TS TF' lines."""
    slow, fast = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != "tap":
            continue
        try:
            k, ts, tf = int(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(f"unparsed line: {line!r}") from None
        if k in slow:
            raise ValueError(f"tap {k} printed twice")
        slow[k], fast[k] = ts, tf
    missing = [k for k in range(1, stages + 1) if k not in slow]
    if missing:
        raise ValueError(f"no edges for taps {missing}")
    return [slow[k] for k in range(1, stages + 1)], [fast[k] for k in range(1, stages + 1)]


def thresholds(slow, fast):
    if len(slow) != len(fast) or len(slow) < 3:
        raise ValueError("need at least three taps, as many slow edges as fast ones")
    return [s - f for s, f in zip(slow, fast)]


def bow(levels):
    """Largest distance of the thresholds from their endpoint line, in mean steps, and the mean step."""
    n = len(levels)
    step = (levels[-1] - levels[0]) / (n - 1)
    if not step > 0:
        raise ValueError(f"the mean step is {step}, not positive: slow and fast chains swapped or stalled")
    worst = max(abs(levels[k] - (levels[0] + k * step)) for k in range(n))
    return worst / step, step


def main(argv=None):
    path = (argv or sys.argv[1:] or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")])[0]
    with open(path) as handle:
        slow, fast = parse(handle.read())
    levels = thresholds(slow, fast)
    value, step = bow(levels)
    print(f"step_first_ps = {levels[0] * 1e12:.4g}")
    print(f"step_last_ps = {(levels[-1] - levels[-2]) * 1e12:.4g}")
    print(f"mean_step_ps = {step * 1e12:.4g}")
    print(f"bow_lsb = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

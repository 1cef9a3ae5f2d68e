"""Wake-up time from the codes that the wake deck prints.

Conversion k (k = 1, 2, ...) is sampled at the clock edge 20 ns + k 100 ns and captured
one period later. The wake-up time runs from the power-down release to the capture of
the first conversion from which every later one lies within 1 LSB of the settled code.
"""

import os
import sys

FIRST_EDGE = 20e-9
PERIOD = 100e-9


def wake_time(release, codes, settled, tolerance=1):
    """Seconds from release to the capture of the first conversion that stays settled."""
    if not codes:
        raise ValueError("no codes")
    numbers = sorted(codes)
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError("conversions must be numbered 1 to N without gaps")
    last_bad = 0
    for k in numbers:
        if abs(codes[k] - settled) > tolerance:
            last_bad = k
    if last_bad == numbers[-1]:
        return FIRST_EDGE + (numbers[-1] + 1) * PERIOD - release
    return max(FIRST_EDGE + (last_bad + 2) * PERIOD - release, 0.0)


def parse(text):
    """Release time, settled code and {conversion: code} from the 'wake ...' lines."""
    release = settled = None
    codes = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "wake":
            continue
        try:
            if fields[1] == "release" and len(fields) == 3:
                release = float(fields[2])
            elif fields[1] == "settled" and len(fields) == 3:
                settled = round(float(fields[2]))
            elif fields[1] == "code" and len(fields) == 4:
                codes[int(float(fields[2]))] = round(float(fields[3]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"unparsed line: {line!r}") from None
    if release is None or settled is None or not codes:
        raise ValueError("the log lacks the release time, the settled code or the codes")
    return release, settled, codes


def main(argv=None):
    path = (argv or sys.argv[1:] or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")])[0]
    with open(path) as handle:
        release, settled, codes = parse(handle.read())
    print(f"settled code {settled}; codes after release: " + " ".join(str(codes[k]) for k in sorted(codes)))
    print(f"t_wake_us = {wake_time(release, codes, settled) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Wake-up time from the codes that the wake deck prints.

The deck prints the power-down release time, the settled code and, for each conversion
after the release, its code and the instant of the clock edge that started it. The wake-up
time runs from the release to the instant of the first conversion from which every later
one lies within 1 LSB of the settled code.
"""

import os
import sys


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


def parse(text):
    """Release time, settled code and {conversion: (code, capture time)} from the 'wake ...' lines."""
    release = settled = None
    conversions = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "wake":
            continue
        try:
            if fields[1] == "release" and len(fields) == 3:
                release = float(fields[2])
            elif fields[1] == "settled" and len(fields) == 3:
                settled = round(float(fields[2]))
            elif fields[1] == "code" and len(fields) == 5:
                conversions[int(fields[2])] = (round(float(fields[3])), float(fields[4]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"unparsed line: {line!r}") from None
    if release is None or settled is None or not conversions:
        raise ValueError("the log lacks the release time, the settled code or the codes")
    return release, settled, conversions


def main(argv=None):
    path = (argv or sys.argv[1:] or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")])[0]
    with open(path) as handle:
        release, settled, conversions = parse(handle.read())
    codes = ", ".join(f"{conversions[k][0]} at {(conversions[k][1] - release) * 1e6:.2f} us" for k in sorted(conversions))
    print(f"settled code {settled}; after the release: {codes}")
    print(f"t_wake_us = {wake_time(release, conversions, settled) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Convert DC inputs at one corner, one single-conversion run each, side by side.

Each run starts from its own operating point with the bench settings of the converter
decks and prints its captured code and the time by which the input line trails the
reference line (OUTI - OUTR) with the code position 32 + (OUTI - OUTR)/tu. For the nine inputs of the dc bench, the code
error against the transfer's endpoint line through the end positions follows, and the one against the line through the
end codes beside it, as in scripts/dcfit.py.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(__file__))
import accuracy  # noqa: E402
import benches  # noqa: E402
import dcfit  # noqa: E402
import fsdrift  # noqa: E402
import kit  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--folder", default=os.path.join(accuracy.ROOT, "build", "convert"))
    parser.add_argument("--codes", default=",".join(map(str, dcfit.CODES)))
    parser.add_argument("--jobs", type=int, default=0)
    args = parser.parse_args(argv)
    codes = [int(c) for c in args.codes.split(",")]
    method, tmax = benches.SETTINGS["method"], benches.SETTINGS["tmax"]

    def one(code):
        folder = os.path.join(args.folder, f"{args.corner}_{code}")
        text, cpu, memory = accuracy.run(folder, accuracy.conversion(code, method, tmax, args.corner))
        found = accuracy.parse(text)
        lag = found["edges"][0] - found["edges"][1]
        return code, found["captured"].count("1"), lag, fsdrift.position(found["edges"]), cpu

    with ThreadPoolExecutor(max_workers=args.jobs or accuracy.jobs_for_memory()) as pool:
        results = list(pool.map(one, codes))
    for code, captured, lag, position, cpu in results:
        print(f"centre of code {code}: code {captured}, OUTI - OUTR {lag * 1e12:.1f} ps, position {position:.3f} "
              f"({cpu:.0f} CPU s)")
    if tuple(codes) == dcfit.CODES:
        captured = [r[1] for r in results]
        judged = dcfit.transfer_errors(dcfit.CODES, captured, results[0][3], results[-1][3])
        errors = dcfit.endpoint_errors(dcfit.CODES, captured)
        print(f"err_lsb = {max(abs(e) for e in judged):.4g}")
        print(f"err_lsb_end_codes = {max(abs(e) for e in errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Run bench/enc_cosim.sp outside signoff and check each code read through d_cosim; exit 1 on a wrong code."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import accuracy  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402

PERIOD = 100e-9
FIRST_EDGE = 50e-9
SETTLE = 5e-9
RESET_EDGES = 2
TAPS = 63

# thermometer words by count, and one with a bubble at T40 and T42
WORDS = [(1 << count) - 1 for count in (0, 1, 9, 17, 31, 32, 46, 54, 62, 63)]
WORDS.append(((1 << 41) - 1) ^ (1 << 39) | (1 << 41))


def edge(index):
    return FIRST_EDGE + index * PERIOD


def read_time(word_index):
    """Middle of the cycle after the edge that loads the word's code into the output register."""
    return edge(RESET_EDGES + word_index + 2) + PERIOD / 2


def vectors(words):
    """d_source rows: clock, reset, then T63 down to T1, one row at each change."""
    changes = {0.0: {"clk": 0, "rstn": 0, "word": 0}}
    last = read_time(len(words) - 1)
    index = 0
    while edge(index) < last:
        changes.setdefault(edge(index), {})["clk"] = 1
        changes.setdefault(edge(index) + PERIOD / 2, {})["clk"] = 0
        index += 1
    changes.setdefault(edge(RESET_EDGES - 1) + SETTLE, {})["rstn"] = 1
    for position, word in enumerate(words):
        changes.setdefault(edge(RESET_EDGES + position) + SETTLE, {})["word"] = word

    state = {"clk": 0, "rstn": 0, "word": 0}
    rows = []
    for time in sorted(changes):
        state.update(changes[time])
        bits = [state["clk"], state["rstn"]] + [(state["word"] >> (tap - 1)) & 1 for tap in range(TAPS, 0, -1)]
        rows.append(f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(rows) + "\n"


def codes(waveform_text, words):
    """Code at each read time from wrdata's columns (time, then C0 to C5)."""
    lines = waveform_text.splitlines()
    samples = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    high = max(max(row[1:]) for row in samples)
    found = []
    for position in range(len(words)):
        when = read_time(position)
        row = next((row for row in samples if row[0] >= when), None)
        if row is None:
            raise ValueError(f"the waveform ends before {when * 1e9:.0f} ns")
        found.append(sum(1 << bit for bit, value in enumerate(row[1:7]) if value > high / 2))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    args = parser.parse_args()

    build = ROOT / "build" / "cosim"
    build.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(build / "alltap_enc_cosim.vvp"), "-s", "alltap_enc_cosim",
                    str(ROOT / "rtl" / "alltap_enc.sv"), str(ROOT / "bench" / "alltap_enc_cosim.sv")], check=True)
    (build / "enc_cosim.vec").write_text(vectors(WORDS))

    title, body = (ROOT / "bench" / "enc_cosim.sp").read_text().split("\n", 1)
    deck = f"{title}\n{kit.header(kit.CORNERS[args.corner])}.include {accuracy.CELLS}\n{body}"
    folder = build / args.corner
    spice.run(deck.replace("$ROOT", str(ROOT)), str(folder), settings=True)
    delay = re.search(r"^drive_delay\s*=\s*(\S+)", (folder / "run.log").read_text(), re.MULTILINE)

    found = codes((folder / "enc_cosim.txt").read_text(), WORDS)
    wrong = 0
    for word, code in zip(WORDS, found):
        expected = bin(word).count("1")
        wrong += code != expected
        print(f"therm {word:016x}: code {code}, count {expected}{'' if code == expected else '  WRONG'}")
    if delay:
        print(f"buffer delay into the T63 load {float(delay.group(1)) * 1e12:.1f} ps")
    print(f"{wrong} wrong codes of {len(WORDS)} at {args.corner}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())

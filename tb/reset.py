#!/usr/bin/env python3
"""Reset test of alltap_enc in Icarus: prints unknown_outputs, the count of unknown code bits after reset."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    build = ROOT / "build" / "rtl"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "alltap_enc_reset_tb",
                    str(ROOT / "rtl" / "alltap_enc.sv"), str(ROOT / "tb" / "alltap_enc_reset_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    found = re.search(r"^unknown outputs after reset: (\d+)$", result.stdout, re.MULTILINE)
    if not found:
        sys.stdout.write(result.stdout)
        print("the reset test printed no count", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {found.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

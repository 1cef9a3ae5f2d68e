#!/usr/bin/env python3
"""Run the cocotb bench of alltap_enc in Icarus; exit 1 on any failed test."""

import argparse
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]


def run(build_dir):
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "alltap_enc.sv"],
        hdl_toplevel="alltap_enc",
        build_dir=build_dir,
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        hdl_toplevel="alltap_enc",
        test_module="test_alltap_enc",
        test_dir=ROOT / "tb",
        build_dir=build_dir,
        seed=1361,
        results_xml=str(build_dir / "results.xml"),
    )
    return get_results(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "rtl"))
    args = parser.parse_args()
    os.makedirs(args.build, exist_ok=True)
    tests, failed = run(Path(args.build))
    if failed:
        print(f"alltap_enc code mismatch: {failed} of {tests} tests failed")
        return 1
    print(f"alltap_enc matches the reference count: {tests} tests passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())

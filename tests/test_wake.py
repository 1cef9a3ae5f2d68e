import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wake  # noqa: E402

RELEASE = 1960e-9


def conversions(values):
    return {k: (v, 2000e-9 + k * 100e-9) for k, v in enumerate(values, start=1)}


def test_settled_from_the_first_conversion():
    assert wake.wake_time(RELEASE, conversions([61] * 25), 61) == pytest.approx(140e-9)


def test_late_settling_counts_the_last_miss():
    values = [0, 10, 40, 59, 62, 60] + [61] * 19
    assert wake.wake_time(RELEASE, conversions(values), 61) == pytest.approx(2500e-9 - RELEASE)


def test_a_miss_after_settling_restarts_the_count():
    values = [61] * 10 + [58] + [61] * 14
    assert wake.wake_time(RELEASE, conversions(values), 61) == pytest.approx(3200e-9 - RELEASE)


def test_a_miss_below_and_above_both_count():
    assert wake.wake_time(RELEASE, conversions([63] + [61] * 24), 61) == pytest.approx(2200e-9 - RELEASE)
    assert wake.wake_time(RELEASE, conversions([59] + [61] * 24), 61) == pytest.approx(2200e-9 - RELEASE)


def test_never_settled_gives_the_whole_window():
    assert wake.wake_time(RELEASE, conversions([0] * 25), 61) == pytest.approx(4500e-9 - RELEASE)


def test_instants_out_of_order_or_with_gaps_fail():
    with pytest.raises(ValueError):
        wake.wake_time(RELEASE, {1: (61, 2e-6), 3: (61, 3e-6)}, 61)
    with pytest.raises(ValueError):
        wake.wake_time(RELEASE, {1: (61, 3e-6), 2: (61, 2e-6)}, 61)
    with pytest.raises(ValueError):
        wake.wake_time(RELEASE, {}, 61)


RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xafe.nb)\tvoltage
\t2\tv(m.xafe.x1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\ti(vdda)\tcurrent
Values:
 0\t1.0e-09
\t0.5
\t0.1
\t-1e-6
 1\t2.0e-09
\t0.75
\t0.2
\t-2e-6
"""


def test_raw_gives_the_last_point():
    state = wake.read_raw(RAW)
    assert state == {"time": 2e-9, "v(xafe.nb)": 0.75, "v(m.xafe.x1.msky130_fd_pr__nfet_01v8#body)": 0.2,
                     "i(vdda)": -2e-6}


def test_raw_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        wake.read_raw(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(ValueError):
        wake.read_raw(RAW.replace("\t0.75", "\tnan-ish"))
    with pytest.raises(ValueError):
        wake.read_raw(RAW.split("Values:")[0])
    with pytest.raises(ValueError):
        wake.read_raw("")


def test_ic_lines_keep_circuit_nodes_only():
    state = {"time": 1e-9, "v(xafe.nb)": 0.75, "v(xf1.a_27_47#)": 1.8, "v(m.xafe.x1.m#body)": 0.2,
             "v(vdda)": 1.8, "v(clks)": 0.0, "i(vdda)": -2e-6}
    assert wake.ic_lines(state) == [".ic v(xafe.nb)=0.75", ".ic v(xf1.a_27_47#)=1.8"]
    with pytest.raises(ValueError):
        wake.ic_lines({"time": 1e-9, "i(vdda)": 0.0})


def test_code_counts_set_flops():
    state = {f"v(q{j})": (1.79 if j <= 40 else 0.01) for j in range(1, 64)}
    assert wake.code(state, 1.8) == 40
    state["v(q41)"] = 1.0
    assert wake.code(state, 1.8) == 41
    del state["v(q63)"]
    with pytest.raises(ValueError):
        wake.code(state, 1.8)


def test_subckts_are_taken_whole_and_a_missing_one_fails():
    text = ".subckt a x y\nM1 x y 0 0 n\n.ends a\n.subckt b x\nR1 x 0 1\n.ends b\n"
    assert wake.subckts(text, ["b"]) == ".subckt b x\nR1 x 0 1\n.ends b\n"
    with pytest.raises(ValueError):
        wake.subckts(text, ["c"])
    with pytest.raises(ValueError):
        wake.subckts(".subckt b x\nR1 x 0 1\n", ["b"])


def test_plan_alternates_idle_and_conversions():
    segments = wake.plan(samples=(0.5, 1.0), release=100, lead=2, tail=10)
    assert segments == [("idle", 0.0, 598.0, None), ("convert", 598.0, 710.0, 600.0),
                        ("idle", 710.0, 1098.0, None), ("convert", 1098.0, 1210.0, 1100.0)]
    with pytest.raises(ValueError):
        wake.plan(samples=(0.5, 0.55), release=100)


def test_deck_sources_follow_the_segment():
    first = wake.deck(("idle", 0, 598, None), ["h.spice"], release=100)
    assert "VPDS PDS 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)" in first
    assert "VCLKS CLKS 0 0\n" in first and ".ic v(xafe.xctl.armed)=0" in first
    assert "tran 1n 598n 597n 1n" in first
    later = wake.deck(("convert", 598, 710, 600), ["h.spice"], {"v(xafe.nb)": 0.5}, release=100)
    assert "VPDS PDS 0 0\n" in later and ".ic v(xafe.nb)=0.5" in later
    assert ".ic v(xafe.xctl.armed)=0" not in later
    assert "PWL(0 0 2e-9 0 2.1e-9 {vdd} 52e-9 {vdd} 52.1e-9 0 102e-9 0 102.1e-9 {vdd}" in later
    assert "tran 20p 112n 111n 20p" in later

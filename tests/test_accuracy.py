import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import accuracy  # noqa: E402

ZERO = " ".join(["0"] * 63)


def log(bits="1" * 17 + "0" * 46, edges="4.6e-08 4.77e-08 7.6e-08 7.13e-08 7.81e-08 7.34e-08"):
    levels = " ".join("1.8" if b == "1" else "0.001" for b in bits)
    return f"noise\nedges {edges}\nbits 0.9 {levels}\ncaptured 0.9 {levels}\n"


def test_bits_against_half_supply():
    found = accuracy.parse(log())
    assert found["bits"] == "1" * 17 + "0" * 46
    assert found["bits"].count("1") == 17
    assert found["edges"][1] == pytest.approx(4.77e-8)


def test_missing_and_garbled_lines_fail():
    with pytest.raises(ValueError):
        accuracy.parse("edges 1 2 3 4 5 6\nbits 0.9 " + ZERO)
    with pytest.raises(ValueError):
        accuracy.parse(log(edges="1 2 3 4 5"))
    with pytest.raises(ValueError):
        accuracy.parse(log().replace("edges 4.6e-08", "edges nan-ish"))
    with pytest.raises(ValueError):
        accuracy.parse("bits 0.9 " + " ".join(["0"] * 62) + "\n")


def result(position, bits="1" * 17 + "0" * 46):
    return {"position": position, "bits": bits, "captured": bits}


def test_a_setting_holds_within_a_tenth():
    results = {"reference": {2: result(2.5), 61: result(61.5)}, "fast": {2: result(2.58), 61: result(61.45)}}
    holds, worst = accuracy.judge(results)["fast"]
    assert holds and worst == pytest.approx(0.08)


def test_worst_input_decides_in_either_order():
    reference = {2: result(2.5), 61: result(61.5)}
    late = {"reference": reference, "fast": {2: result(2.5), 61: result(61.7)}}
    early = {"reference": reference, "fast": {2: result(2.7), 61: result(61.5)}}
    for results in (late, early):
        holds, worst = accuracy.judge(results)["fast"]
        assert not holds and worst == pytest.approx(0.2)


def test_one_changed_bit_fails_a_close_position():
    bits = "1" * 17 + "0" * 46
    flipped = "1" * 16 + "0" * 47
    results = {"reference": {17: result(17.5, bits)}, "fast": {17: result(17.5, flipped)}}
    assert accuracy.judge(results)["fast"] == (False, 0.0)


def test_a_bit_may_differ_only_beside_its_threshold():
    bits = "1" * 17 + "0" * 46
    flipped = "1" * 16 + "0" * 47
    near = {"reference": {17: result(17.06, bits)}, "fast": {17: result(16.99, flipped)}}
    assert accuracy.judge(near)["fast"][0]
    far = {"reference": {17: result(17.2, bits)}, "fast": {17: result(17.15, flipped)}}
    assert not accuracy.judge(far)["fast"][0]
    assert accuracy.stray_bits(flipped, bits, 17.2) == [17]
    assert accuracy.stray_bits(flipped, bits, 17.05) == []
    with pytest.raises(ValueError):
        accuracy.stray_bits(bits[:-1], bits, 17.0)

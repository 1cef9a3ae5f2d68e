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


def drift_log(row, nominal, code="63"):
    return f"edges row {code} {row}\nedges nominal {code} {nominal}\n"


def test_fsdrift_result_gives_the_row_against_nominal():
    # 2 ns of line lag on a 100 ps step sits 20 LSB above mid-scale, 2.2 ns 22 LSB
    nominal = "4.2e-08 4.0e-08 6.0e-08 5.69e-08 6.1e-08 5.79e-08"
    row = "4.22e-08 4.0e-08 6.0e-08 5.69e-08 6.1e-08 5.79e-08"
    found = accuracy.fsdrift_result(drift_log(row, nominal))
    assert found["nominal"] == pytest.approx(52.0)
    assert found["row"] == pytest.approx(54.0)
    assert found["drift"] == pytest.approx(2.0)
    swapped = accuracy.fsdrift_result(drift_log(nominal, row))
    assert swapped["drift"] == pytest.approx(-2.0)


def test_fsdrift_bound_judged_on_both_positions_and_the_drift():
    reference = {"row": 66.0, "nominal": 64.0, "drift": 2.0}
    close = {"row": 66.05, "nominal": 64.02, "drift": 2.03}
    shifted = {"row": 66.2, "nominal": 64.2, "drift": 2.0}
    drifted = {"row": 66.0, "nominal": 63.8, "drift": 2.2}
    verdict = accuracy.judge_fsdrift({"ref": reference, "a": close, "b": shifted, "c": drifted}, "ref")
    assert verdict["a"][0] and verdict["a"][1] == pytest.approx(0.05)
    assert not verdict["b"][0] and verdict["b"][1] == pytest.approx(0.2)
    assert not verdict["c"][0] and verdict["c"][1] == pytest.approx(0.2)


def test_fsdrift_result_fails_without_both_conditions():
    with pytest.raises(ValueError):
        accuracy.fsdrift_result("edges row 63 1 2 3 4 5 6\n")
    with pytest.raises(ValueError):
        accuracy.fsdrift_result(drift_log("1 2 3 x 5 6", "1 2 3 4 5 6"))


def test_reference_fsdrift_deck_stops_before_the_capture():
    text = accuracy.benches.fsdrift("2.5p", 85)
    assert text.count("tran 2.5p 85n 0 2.5p") == 2
    assert "let code = -1" in text and "find qsum" not in text

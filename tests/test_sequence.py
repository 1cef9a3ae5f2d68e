import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sequence  # noqa: E402

EDGES = "4.9e-08 4.8e-08 8.0e-08 7.55e-08 7.8e-08 7.35e-08"
PROBES = "0.83 1.33 1.136 0.9995 1.0 1.1359"


def line(k=0, code=46, captured=47, start="3.7e-08", edges=EDGES, probes=PROBES):
    return f"conversion {k} {code} {captured} {start} {edges} {probes}"


def test_position_and_step_of_a_known_conversion():
    conversion = sequence.parse(line(), 1)[0]
    s = sequence.summary(conversion)
    # tu = (4.5 ns + 4.5 ns) / 62, OUTI trails OUTR by 1 ns
    assert s["tu_ps"] == pytest.approx(145.16, abs=0.01)
    assert s["position"] == pytest.approx(32 + 1e-9 / 145.16e-12, abs=1e-3)
    assert s["line_ns"] == pytest.approx(11.0)
    assert s["vh_mv"] == pytest.approx(0.1, abs=1e-6)
    assert s["vhr_mv"] == pytest.approx(-0.5, abs=1e-6)
    assert conversion["code"] == 47 and conversion["input"] == 46


def test_swapped_lines_give_the_opposite_sign():
    swapped = "4.8e-08 4.9e-08 8.0e-08 7.55e-08 7.8e-08 7.35e-08"
    s = sequence.summary(sequence.parse(line(edges=swapped), 1)[0])
    assert s["position"] == pytest.approx(32 - 1e-9 / 145.16e-12, abs=1e-3)


def test_conversions_come_back_in_order():
    text = line(1, code=9, captured=9) + "\n" + line(0, code=2, captured=2) + "\n"
    found = sequence.parse(text, 2)
    assert [c["input"] for c in found] == [2, 9]


def test_missing_repeated_and_garbled_lines_fail():
    with pytest.raises(ValueError):
        sequence.parse(line(0), 2)
    with pytest.raises(ValueError):
        sequence.parse(line(0) + "\n" + line(0), 1)
    with pytest.raises(ValueError):
        sequence.parse(line(probes="0.83 1.33 1.136 0.9995 1.0"), 1)
    with pytest.raises(ValueError):
        sequence.parse(line(start="failed"), 1)

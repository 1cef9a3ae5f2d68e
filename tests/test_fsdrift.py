import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import fsdrift  # noqa: E402

TU = 100e-12


def edges(delta_steps, tu=TU, start=30e-9):
    """Edges of a conversion whose input trails the reference by delta_steps Vernier steps."""
    t_outr = start
    t_outi = start + delta_steps * tu
    fast = 31 * 0.5e-9
    return (t_outi, t_outr, t_outi + fast + 31 * tu, t_outi + fast, t_outr + fast + 31 * tu, t_outr + fast)


def test_position_of_a_known_pair():
    assert fsdrift.position(edges(31.5)) == pytest.approx(63.5)
    assert fsdrift.position(edges(-10)) == pytest.approx(22)


def test_position_uses_the_step_not_its_double():
    assert fsdrift.position(edges(31.5, tu=2 * TU)) == pytest.approx(63.5)


def test_swapped_chains_fail():
    t = edges(31.5)
    with pytest.raises(ValueError):
        fsdrift.position((t[0], t[1], t[3], t[2], t[5], t[4]))


def test_drift_in_both_directions():
    nominal = (63, edges(31.5))
    assert fsdrift.drift((63, edges(33.0)), nominal)[0] == pytest.approx(1.5)
    assert fsdrift.drift((62, edges(30.0)), nominal)[0] == pytest.approx(1.5)


def test_wrong_code_shows_in_the_figure():
    nominal = (63, edges(31.5))
    assert fsdrift.drift((55, edges(31.4)), nominal)[0] == pytest.approx(8)


def test_nominal_code_far_from_its_position_fails():
    with pytest.raises(ValueError):
        fsdrift.drift((63, edges(31.5)), (55, edges(31.5)))


def test_parse_needs_both_conditions_and_numbers():
    line = "edges row 63 " + " ".join(str(v) for v in edges(31.5))
    with pytest.raises(ValueError):
        fsdrift.parse(line)
    with pytest.raises(ValueError):
        fsdrift.parse(line + "\nedges nominal 63 a b c d e f")
    found = fsdrift.parse(line + "\n" + line.replace("row", "nominal"))
    assert found["nominal"][0] == 63

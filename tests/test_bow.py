import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bow  # noqa: E402

TU = 90e-12


def log(steps, start=10e-9, delay=0.3e-9):
    """Run log lines of a chain pair whose slow chain gains steps[k] on the fast one at stage k + 1."""
    lines, lag = [], 0.0
    for k, step in enumerate(steps, start=1):
        lag += step
        fast = start + k * delay
        lines.append(f"tap {k} {fast + lag:.6e} {fast:.6e}")
    return "\n".join(lines)


def test_straight_thresholds_have_no_bow():
    slow, fast = bow.parse(log([TU] * 31))
    value, step = bow.bow(bow.thresholds(slow, fast))
    assert value == pytest.approx(0, abs=1e-9)
    assert step == pytest.approx(TU)


def test_a_growing_step_bows_by_the_known_amount():
    # step rising linearly from tu to 1.1 tu: thresholds a parabola, 0.1 tu * 30 / 8 off the line at the middle
    steps = [TU * (1 + 0.1 * k / 30) for k in range(31)]
    slow, fast = bow.parse(log(steps))
    value, step = bow.bow(bow.thresholds(slow, fast))
    assert step == pytest.approx(TU * 1.05, rel=1e-3)
    assert value == pytest.approx(0.1 * 30 / 8 / 1.05, rel=0.02)


def test_a_kink_either_way_is_the_worst():
    up = [TU] * 31
    up[15] = 1.3 * TU
    down = [TU] * 31
    down[15] = 0.7 * TU
    for steps in (up, down):
        slow, fast = bow.parse(log(steps))
        value, _ = bow.bow(bow.thresholds(slow, fast))
        assert value == pytest.approx(0.15, abs=0.01)


def test_swapped_chains_fail():
    slow, fast = bow.parse(log([TU] * 31))
    with pytest.raises(ValueError):
        bow.bow(bow.thresholds(fast, slow))


def test_missing_repeated_and_garbled_taps_fail():
    text = log([TU] * 31)
    with pytest.raises(ValueError):
        bow.parse("\n".join(text.splitlines()[:-1]))
    with pytest.raises(ValueError):
        bow.parse(text + "\n" + text.splitlines()[0])
    with pytest.raises(ValueError):
        lines = text.splitlines()
        lines[6] = "tap 7 failed " + lines[6].split()[3]
        bow.parse("\n".join(lines))
    with pytest.raises(ValueError):
        bow.parse("")


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("header\n" + log([TU] * 31) + "\nfooter\n")
    assert bow.main([str(path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["bow_lsb"]) < 1e-3
    assert "mean_step_ps = 90" in out

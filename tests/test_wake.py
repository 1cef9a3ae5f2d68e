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


def test_parse_and_garbage():
    text = "wake settled 61\nwake release 1.96e-06\nwake code 1 60 2.1e-06\nwake code 2 61 2.2e-06\n"
    release, settled, found = wake.parse(text)
    assert (release, settled, found) == (1.96e-06, 61, {1: (60, 2.1e-06), 2: (61, 2.2e-06)})
    with pytest.raises(ValueError):
        wake.parse("wake settled 61\nwake code 1 60 2.1e-06\n")
    with pytest.raises(ValueError):
        wake.parse(text + "wake code x y z\n")
    with pytest.raises(ValueError):
        wake.wake_time(RELEASE, {1: (61, 2e-6), 3: (61, 3e-6)}, 61)

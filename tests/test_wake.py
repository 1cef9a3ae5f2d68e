import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wake  # noqa: E402


def codes(values):
    return {k: v for k, v in enumerate(values, start=1)}


def test_settled_from_the_first_conversion():
    assert wake.wake_time(80e-9, codes([61] * 25), 61) == pytest.approx(220e-9 - 80e-9)


def test_late_settling_counts_the_last_miss():
    values = [0, 10, 40, 59, 62, 60] + [61] * 19
    assert wake.wake_time(80e-9, codes(values), 61) == pytest.approx(20e-9 + 6 * 100e-9 - 80e-9)


def test_a_miss_after_settling_restarts_the_count():
    values = [61] * 10 + [58] + [61] * 14
    assert wake.wake_time(80e-9, codes(values), 61) == pytest.approx(20e-9 + 13 * 100e-9 - 80e-9)


def test_never_settled_gives_the_whole_window():
    values = [0] * 25
    assert wake.wake_time(80e-9, codes(values), 61) > 2.4e-6


def test_parse_and_garbage():
    text = "wake settled 61\nwake release 8e-08\nwake code 1 60\nwake code 2 61\n"
    release, settled, found = wake.parse(text)
    assert (release, settled, found) == (8e-08, 61, {1: 60, 2: 61})
    with pytest.raises(ValueError):
        wake.parse("wake settled 61\nwake code 1 60\n")
    with pytest.raises(ValueError):
        wake.parse(text + "wake code x y\n")
    with pytest.raises(ValueError):
        wake.wake_time(80e-9, {1: 61, 3: 61}, 61)

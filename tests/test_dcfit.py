import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dcfit  # noqa: E402


def test_exact_codes_have_no_error():
    assert np.allclose(dcfit.endpoint_errors(dcfit.CODES, dcfit.CODES), 0)


def test_gain_and_offset_are_fitted_out():
    measured = [2 * c - 3 for c in dcfit.CODES]
    assert np.allclose(dcfit.endpoint_errors(dcfit.CODES, measured), 0)


def test_middle_error_has_its_sign():
    measured = list(dcfit.CODES)
    measured[4] += 2
    errors = dcfit.endpoint_errors(dcfit.CODES, measured)
    assert errors[4] == pytest.approx(2)
    measured[4] -= 4
    assert dcfit.endpoint_errors(dcfit.CODES, measured)[4] == pytest.approx(-2)


def test_end_errors_tilt_the_fit():
    measured = list(dcfit.CODES)
    measured[-1] += 4
    errors = dcfit.endpoint_errors(dcfit.CODES, measured)
    assert errors[0] == 0 and errors[-1] == 0
    assert errors[4] == pytest.approx(-4 * (32 - 2) / (61 - 2))


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        dcfit.endpoint_errors([1, 2], [1, 2])
    with pytest.raises(ValueError):
        dcfit.endpoint_errors([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        dcfit.endpoint_errors([5, 6, 5], [1, 2, 3])


def test_rising_edges_are_interpolated_and_falls_ignored():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    v = np.array([0, 0, 2, 2, 0, 1.0])
    assert np.allclose(dcfit.rising_edges(t, v, 1.0), [1.5, 5.0])


def synthetic(codes, last_decisions, period=100e-9, vdd=1.8):
    """A clock with edges at 10 ns + k period, and counts that step at given times."""
    time = np.arange(0, (len(codes) + 2) * period, 0.1e-9)
    clock = np.where(((time - 10e-9) % period) < period / 2, vdd, 0.0)
    clock[time < 10e-9] = 0
    captured = np.zeros_like(time)
    arbiters = np.zeros_like(time)
    for i, (code, last) in enumerate(zip(codes, last_decisions)):
        start = 10e-9 + i * period
        capture = start + period
        window = (time > start + 20e-9) & (time < capture + 14e-9)
        arbiters[window & (time >= start + last - 5e-9)] = max(code - 1, 0)
        arbiters[window & (time >= start + last)] = code
        captured[(time >= capture + 0.3e-9)] = code
    return time, captured, arbiters, clock


def test_conversions_read_codes_and_margins():
    time, captured, arbiters, clock = synthetic([5, 40, 12], [60e-9, 80e-9, 70e-9])
    codes, margins = dcfit.conversions(time, captured, arbiters, clock, vdd=1.8, count=3)
    assert codes == [5, 40, 12]
    assert np.allclose(margins, [40e-9, 20e-9, 30e-9], atol=0.3e-9)


def test_too_few_edges_fail():
    time, captured, arbiters, clock = synthetic([5], [60e-9])
    with pytest.raises(ValueError):
        dcfit.conversions(time, captured, arbiters, clock, vdd=1.8, count=5)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("1 2 3\nnot numbers\n")
    with pytest.raises(ValueError):
        dcfit.read_columns(str(path))
    with pytest.raises(ValueError):
        dcfit.read_columns(str(tmp_path / "missing.txt"))


def test_first_change_follows_the_reset():
    time, captured, arbiters, clock = synthetic([5, 40, 12], [60e-9, 80e-9, 70e-9])
    delays = dcfit.first_changes(time, arbiters, clock, vdd=1.8)
    # every count is cleared 14 ns after the edge that captures it
    assert min(delays) == pytest.approx(14e-9, abs=0.2e-9)


def test_first_change_takes_the_earliest_in_either_order():
    for order in ([3e-9, 9e-9], [9e-9, 3e-9]):
        time = np.arange(0, 300e-9, 0.1e-9)
        clock = np.where(((time - 10e-9) % 100e-9) < 50e-9, 1.8, 0.0)
        clock[time < 10e-9] = 0
        arbiters = np.zeros_like(time)
        # a count set before the first edge must not count as a change after it
        arbiters[time >= 5e-9] = 7
        for k, delay in enumerate(order):
            edge = 110e-9 + k * 100e-9
            arbiters[time >= edge + delay] = 7 - 3 * (k + 1)
        delays = dcfit.first_changes(time, arbiters, clock, vdd=1.8)
        assert sorted(delays) == pytest.approx(sorted(order), abs=0.2e-9)


def test_a_count_that_never_changes_fails():
    time = np.arange(0, 300e-9, 0.1e-9)
    clock = np.where(((time - 10e-9) % 100e-9) < 50e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        dcfit.first_changes(time, np.zeros_like(time), clock, vdd=1.8)
    with pytest.raises(ValueError):
        dcfit.first_changes(time, np.zeros_like(time), np.zeros_like(time), vdd=1.8)

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import benches  # noqa: E402
import dcfit  # noqa: E402
import tdc_netlist  # noqa: E402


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


def test_transfer_line_of_an_exact_converter_has_no_error():
    assert np.allclose(dcfit.transfer_line(dcfit.CODES, 2.5, 61.5), np.array(dcfit.CODES) + 0.5)
    assert np.all(dcfit.transfer_errors(dcfit.CODES, dcfit.CODES, 2.5, 61.5) == 0)


def test_transfer_line_keeps_the_sign_and_size_of_a_middle_error():
    # the centre of code 32 lies at 32.5 on the line: code 34 reads 1.5 high, code 30 1.5 low
    codes = list(dcfit.CODES)
    for change, error in ((1, 0.5), (2, 1.5), (-1, -0.5), (-2, -1.5)):
        codes[4] = 32 + change
        assert dcfit.transfer_errors(dcfit.CODES, codes, 2.5, 61.5)[4] == pytest.approx(error)


def test_transfer_line_runs_through_the_end_positions_and_not_the_clipped_codes():
    # a converter 10 % steep whose end inputs clip: codes 0 and 63 at positions -0.57 and 64.52
    codes = [0, 7, 16, 23, 32, 40, 48, 56, 63]
    assert np.max(np.abs(dcfit.endpoint_errors(dcfit.CODES, codes))) == pytest.approx(1.0169, abs=1e-4)
    line = dcfit.transfer_line(dcfit.CODES, -0.57, 64.52)
    # centre of code 46: -0.57 + 65.09 * 44 / 59 = 47.9717, just below code 48's interval
    assert line[6] == pytest.approx(47.9717, abs=1e-4)
    errors = dcfit.transfer_errors(dcfit.CODES, codes, -0.57, 64.52)
    assert errors[0] == 0 and errors[-1] == 0
    assert errors[6] == pytest.approx(48 - 47.9717, abs=1e-4)
    assert errors[2] == pytest.approx(16 - 15.9783, abs=1e-4)
    assert np.max(np.abs(errors)) == pytest.approx(0.0283, abs=1e-4)


def test_transfer_line_end_codes_are_open_intervals():
    ideal = [0, 32, 63]
    assert dcfit.transfer_errors(ideal, [0, 32, 63], -3.2, 66.1)[[0, 2]].tolist() == [0, 0]
    # code 0 covers everything below 1 and code 63 everything from 63 on
    errors = dcfit.transfer_errors(ideal, [0, 32, 63], 1.3, 62.5)
    assert errors[0] == pytest.approx(1 - 1.3) and errors[2] == pytest.approx(63 - 62.5)


def test_transfer_line_follows_a_gain_of_two():
    # positions twice as far apart put the centre of code 32 at 61.5 on the line
    errors = dcfit.transfer_errors(dcfit.CODES, dcfit.CODES, 1.5, 119.5, top=200)
    assert errors[4] == pytest.approx(33 - 61.5)


def test_transfer_line_worst_is_taken_in_either_order():
    for high, low in ((2, 6), (6, 2)):
        codes = list(dcfit.CODES)
        codes[high] += 1
        codes[low] -= 3
        errors = dcfit.transfer_errors(dcfit.CODES, codes, 2.5, 61.5)
        assert errors[high] == pytest.approx(0.5) and errors[low] == pytest.approx(-2.5)
        assert np.max(np.abs(errors)) == pytest.approx(2.5)


def test_transfer_line_bad_inputs_fail():
    with pytest.raises(ValueError):
        dcfit.transfer_errors([1, 2], [1, 2], 1.5, 2.5)
    with pytest.raises(ValueError):
        dcfit.transfer_errors(dcfit.CODES, dcfit.CODES[:-1], 2.5, 61.5)
    with pytest.raises(ValueError):
        dcfit.transfer_errors(dcfit.CODES, dcfit.CODES, 61.5, 2.5)
    with pytest.raises(ValueError):
        dcfit.transfer_errors(dcfit.CODES, dcfit.CODES, float("nan"), 61.5)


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


def pulses(time, rises, vdd=1.8, ramp=1e-9, width=20e-9):
    """A signal that rises through vdd/2 at each given time, on a linear ramp, and falls width later."""
    wave = np.zeros_like(time)
    for at in rises:
        shape = np.minimum((time - at) / ramp, (at + width - time) / ramp) + 0.5
        wave = np.maximum(wave, vdd * np.clip(shape, 0, 1))
    return wave


def edge_waves(time, lags_and_steps, period=100e-9, vdd=1.8):
    """Line outputs and reference taps of conversions with known OUTI - OUTR and Vernier step.

    Each period's OUTR rises 50 ns after its clock edge (edges at 10 ns + k period, as in synthetic).
    The slow chain's first stage lags 30 ps beyond the step, so RS1 - RF1 is not the step, and the
    lines also fire at 1 ns with other values, as from the operating point, and stay high across the
    first clock edge."""
    rises = {name: [] for name in dcfit.EDGES}

    def fire(outr, lag, step, stage=400e-12):
        rises["outr"].append(outr)
        rises["outi"].append(outr + lag)
        for k in (1, 31):
            rises[f"rs{k}"].append(outr + 30e-12 + k * (stage + step))
            rises[f"rf{k}"].append(outr + k * stage)

    fire(1e-9, 0.7e-9, 50e-12, stage=200e-12)
    for i, (lag, step) in enumerate(lags_and_steps):
        fire(60e-9 + i * period, lag, step)
    return {name: pulses(time, at, vdd) for name, at in rises.items()}


def known(places, steps):
    """(lag, step) pairs whose positions are exactly the given ones."""
    return [((place - 32) * step, step) for place, step in zip(places, steps)]


def test_position_of_known_edges():
    outr = 100e-9
    times = {"outr": outr, "outi": outr + 1.364e-9, "rs1": outr + 530e-12, "rf1": outr + 412e-12,
             "rs31": outr + 31 * 530e-12 - 30 * 30e-12, "rf31": outr + 31 * 412e-12}
    # RS31 - RF31 = 31 * 118 - 900 ps, RS1 - RF1 = 118 ps: the step is 88 ps
    place, step = dcfit.position(times)
    assert step == pytest.approx(88e-12, rel=1e-9)
    assert place == pytest.approx(47.5, rel=1e-9)
    times["outi"] = outr - 2.596e-9
    assert dcfit.position(times)[0] == pytest.approx(2.5, rel=1e-9)


def test_swapped_edges_are_caught():
    outr = 100e-9
    times = {"outr": outr, "outi": outr + 1.364e-9, "rs1": outr + 530e-12, "rf1": outr + 412e-12,
             "rs31": outr + 31 * 530e-12 - 30 * 30e-12, "rf31": outr + 31 * 412e-12}
    swapped = dict(times, outi=times["outr"], outr=times["outi"])
    assert dcfit.position(swapped)[0] == pytest.approx(16.5, rel=1e-9)
    chains = dict(times, rs1=times["rf1"], rf1=times["rs1"], rs31=times["rf31"], rf31=times["rs31"])
    with pytest.raises(ValueError):
        dcfit.position(chains)
    taps = dict(times, rs1=times["rs31"], rs31=times["rs1"], rf1=times["rf31"], rf31=times["rf1"])
    with pytest.raises(ValueError):
        dcfit.position(taps)


def test_positions_come_from_their_own_periods():
    time = np.arange(0, 1100e-9, 0.1e-9)
    places = [2.5, 9.25, 17.75, 24.1, 32.6, 39.9, 46.05, 54.5, 61.5]
    steps = [88e-12, 90e-12, 86e-12, 92e-12, 89e-12, 87e-12, 91e-12, 85e-12, 93e-12]
    waves = edge_waves(time, known(places, steps))
    clock_edges = 10e-9 + np.arange(11) * 100e-9
    found = dcfit.positions(time, waves, clock_edges, 0.9, 9)
    assert [f[0] for f in found] == pytest.approx(places, rel=1e-9)
    assert [f[1] for f in found] == pytest.approx(steps, rel=1e-9)
    assert found[0][2] == pytest.approx((2.5 - 32) * 88e-12, rel=1e-9)


def test_a_period_without_an_edge_fails():
    time = np.arange(0, 1100e-9, 0.1e-9)
    waves = edge_waves(time, known([10.5] * 9, [90e-12] * 9))
    clock_edges = 10e-9 + np.arange(11) * 100e-9
    waves["rf31"][(time > 410e-9) & (time < 510e-9)] = 0
    with pytest.raises(ValueError, match="conversion 5: no rising edges of rf31"):
        dcfit.positions(time, waves, clock_edges, 0.9, 9)
    with pytest.raises(ValueError):
        dcfit.positions(time, waves, clock_edges[:9], 0.9, 9)


def test_a_second_edge_in_a_period_fails():
    # a tap that the operating point's firing leaves rising after the first clock edge is ambiguous
    time = np.arange(0, 1100e-9, 0.1e-9)
    waves = edge_waves(time, known([10.5] * 9, [90e-12] * 9))
    clock_edges = 10e-9 + np.arange(11) * 100e-9
    early = time < 30e-9
    waves["rs31"][early] = pulses(time, [12e-9])[early]
    with pytest.raises(ValueError, match="conversion 1: 2 rising edges of rs31"):
        dcfit.positions(time, waves, clock_edges, 0.9, 9)


def test_code_gap_takes_the_largest_distance_in_either_order():
    assert dcfit.code_gap([2, 9, 17], [2.0, 9.5, 17.99]) == 0
    for codes, places in (([2, 9], [1.8, 10.1]), ([9, 2], [10.1, 1.8])):
        assert dcfit.code_gap(codes, places) == pytest.approx(0.2)
    for codes, places in (([2, 9], [1.9, 10.3]), ([9, 2], [10.3, 1.9])):
        assert dcfit.code_gap(codes, places) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        dcfit.code_gap([2, 9], [2.5])


def test_converter_lsb_from_the_end_positions():
    assert dcfit.converter_lsb_mv([2, 32, 61], [2.5, 32.5, 61.5]) == pytest.approx(9.375)
    assert dcfit.converter_lsb_mv([2, 32, 61], [2.5, 40, 2.5 + 59 * 1.25]) == pytest.approx(7.5)
    for places in ([61.5, 32.5, 2.5], [2.5, 32.5, 2.5]):
        with pytest.raises(ValueError):
            dcfit.converter_lsb_mv([2, 32, 61], places)


def write_wrdata(path, time, *vectors):
    """Columns as ngspice's wrdata writes them: time and value for each vector."""
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]), fmt="% .8e")


def test_garbled_edge_files_fail(tmp_path):
    time = np.arange(0, 1100e-9, 0.1e-9)
    waves = edge_waves(time, known([10.5] * 9, [90e-12] * 9))
    columns = [waves[name] for name in dcfit.EDGES]
    path = tmp_path / "dc_edges.txt"
    write_wrdata(path, time, *columns)
    assert np.allclose(dcfit.read_edges(str(path))[1]["rs31"], waves["rs31"])
    with pytest.raises(ValueError):
        dcfit.read_edges(str(tmp_path / "missing.txt"))
    write_wrdata(path, time, *columns[:5])
    with pytest.raises(ValueError, match="expected wrdata of 6 vectors"):
        dcfit.read_edges(str(path))
    write_wrdata(path, time, *columns[:5], np.full_like(time, np.nan))
    with pytest.raises(ValueError):
        dcfit.read_edges(str(path))
    write_wrdata(path, time, *columns)
    data = np.loadtxt(path)
    data[:, 4] += 1e-12
    np.savetxt(path, data)
    with pytest.raises(ValueError, match="time columns"):
        dcfit.read_edges(str(path))
    path.write_text("0 0 0 0 0 0 0 0 0 0 0 0\nnot numbers\n")
    with pytest.raises(ValueError):
        dcfit.read_edges(str(path))


def run_files(tmp_path, codes, places, steps):
    time, captured, arbiters, clock = synthetic(codes, [60e-9] * len(codes))
    waves = edge_waves(time, known(places, steps))
    write_wrdata(tmp_path / "dc.txt", time, captured, arbiters, clock)
    write_wrdata(tmp_path / "dc_edges.txt", time, *(waves[name] for name in dcfit.EDGES))
    return waves


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_main_prints_every_figure(tmp_path, capsys):
    codes = list(dcfit.CODES)
    places = [c + 0.5 for c in dcfit.CODES]
    places[2] = 16.8
    steps = [90e-12] * 9
    for order in ((80e-12, 95e-12), (95e-12, 80e-12)):
        steps[3], steps[6] = order
        run_files(tmp_path, codes, places, steps)
        assert dcfit.main([str(tmp_path / "dc.txt"), "--vdd", "1.8"]) == 0
        found = figures(capsys.readouterr().out)
        assert found["err_lsb"] == 0 and found["err_lsb_end_codes"] == 0
        assert found["pos_line_lsb"] == pytest.approx(0.7, abs=1e-4)
        assert {"margin_ns", "therm_min_delay_ns"} <= set(found)
        assert [found[f"pos_{c}"] for c in dcfit.CODES] == pytest.approx(places, abs=1e-4)
        assert found["lsb_mv"] == pytest.approx(9.375, rel=1e-4)
        assert found["pos_code_gap"] == pytest.approx(0.2, abs=1e-4)
        assert found["tu_ps_min"] == pytest.approx(80, rel=1e-4)
        assert found["tu_ps_max"] == pytest.approx(95, rel=1e-4)


def test_main_judges_the_transfer_line_and_prints_the_end_code_line(tmp_path, capsys):
    codes = [0, 7, 16, 23, 32, 40, 48, 56, 63]
    places = [-0.57, 7.4, 16.3, 23.6, 32.5, 40.2, 48.4, 56.6, 64.52]
    run_files(tmp_path, codes, places, [90e-12] * 9)
    assert dcfit.main([str(tmp_path / "dc.txt"), "--vdd", "1.8"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["err_lsb"] == pytest.approx(0.0283, abs=2e-4)
    assert found["err_lsb_end_codes"] == pytest.approx(1.017, abs=1e-3)
    assert found["pos_line_lsb"] == pytest.approx(48.4 - 47.9717, abs=2e-4)


def test_main_fails_without_the_edges(tmp_path, capsys):
    run_files(tmp_path, list(dcfit.CODES), [c + 0.5 for c in dcfit.CODES], [90e-12] * 9)
    data = np.loadtxt(tmp_path / "dc_edges.txt")
    data[(data[:, 0] > 610e-9) & (data[:, 0] < 710e-9), 1] = 0
    np.savetxt(tmp_path / "dc_edges.txt", data)
    assert dcfit.main([str(tmp_path / "dc.txt"), "--vdd", "1.8"]) != 0
    (tmp_path / "dc_edges.txt").unlink()
    assert dcfit.main([str(tmp_path / "dc.txt"), "--vdd", "1.8"]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no rising edges of outi" in captured.err and "dc_edges.txt" in captured.err


def test_deck_writes_the_edges_that_are_read():
    lines = benches.dc().splitlines()
    written = [line.split()[2:] for line in lines if line.startswith("wrdata dc_edges.txt")]
    assert len(written) == 1
    nodes = [v[2:-1] for v in written[0]]
    assert [node.split(".")[-1] for node in nodes] == list(dcfit.EDGES)
    assert nodes[:2] == ["xafe.outi", "xafe.outr"] and all(n.startswith("xafe.xtdc.") for n in nodes[2:])
    saves = next(line for line in lines if line.startswith("save ")).split()
    assert all(v in saves for v in written[0])
    # the taps read are the slow and the fast chain of the reference line
    assert tdc_netlist.CHAINS["RS"] == ("OUTR", True) and tdc_netlist.CHAINS["RF"] == ("OUTR", False)
    assert tdc_netlist.STAGES == dcfit.LAST_TAP

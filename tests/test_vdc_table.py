import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import vdc_table  # noqa: E402


def test_straight_delay_has_no_nonlinearity():
    vc = vdc_table.inputs()
    delay = [1e-9 + 1.2e-9 * v for v in vc]
    assert np.allclose(vdc_table.endpoint_nonlinearity(vc, delay), 0, atol=1e-9)


def test_bow_in_lsb_of_the_line():
    vc = np.array([0.7, 1.0, 1.3])
    gain = 1e-9
    delay = 1e-9 + gain * vc
    delay[1] += gain * vdc_table.LSB
    assert vdc_table.endpoint_nonlinearity(vc, delay)[1] == pytest.approx(1.0)
    delay[1] -= 2 * gain * vdc_table.LSB
    assert vdc_table.endpoint_nonlinearity(vc, delay)[1] == pytest.approx(-1.0)


def test_vernier_lsb_known_answer():
    assert vdc_table.vernier_lsb(90e-12, 0.8e-9) == pytest.approx(9.375e-3)
    assert vdc_table.vernier_lsb(180e-12, 0.8e-9) == pytest.approx(2 * 9.375e-3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        vdc_table.endpoint_nonlinearity([1, 2], [1, 2])
    with pytest.raises(ValueError):
        vdc_table.endpoint_nonlinearity([0.7, 1.0, 1.3], [3, 2, 1])
    with pytest.raises(ValueError):
        vdc_table.vernier_lsb(-1e-12, 1e-9)
    with pytest.raises(ValueError):
        vdc_table.rows("cell 1 2\n", "cell", 3)
    with pytest.raises(ValueError):
        vdc_table.rows("nothing here\n", "cell", 3)


def test_receiving_stage_is_read_from_the_cell(tmp_path, monkeypatch):
    lines = vdc_table.receiving_stage().splitlines()
    assert [line.split()[0] for line in lines] == ["XRN", "XRP", "XRE"]
    assert lines[0].split()[1:5] == ["Y", "X", "0", "0"]
    assert lines[2].split()[1:5] == ["M", "0", "VDDA", "VDDA"]
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "alltap_vdc.spice").write_text("XRN Y X VSS VSS nfet\n")
    monkeypatch.setattr(vdc_table, "ROOT", str(tmp_path))
    with pytest.raises(ValueError):
        vdc_table.receiving_stage()


def test_spread_names_the_cases_outside_three_percent(monkeypatch, tmp_path):
    values = {"tt": 9.4e-3, "ss_cold": 9.4e-3 * 1.031, "ff_hot": 9.4e-3 * 0.969, "tt_rc_high": 9.4e-3 * 1.029}
    monkeypatch.setattr(vdc_table, "lsb_at", lambda corner, folder: (values.get(corner.name, 9.4e-3), 80e-12))
    outside = vdc_table.spread(str(tmp_path))
    assert sorted(outside) == ["ff_hot", "ss_cold"]
    assert set(vdc_table.spread_cases()) >= {"tt", "ss_cold", "ff_hot", "tt_rc_high", "tt_rc_low", "ss_cold_rhcl"}
    assert len(vdc_table.spread_cases()) == 11

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import benches  # noqa: E402


def test_every_tran_bounds_its_step():
    for name, make in benches.BENCHES.items():
        for line in make().splitlines():
            if line.startswith("tran "):
                assert re.fullmatch(r"tran \S+ \S+ 0 \S+", line), (name, line)


def test_stage_bench_measures_eight_taps_each_on_one_arbiter():
    text = benches.stage()
    assert text.count(" alltap_arb\n") == benches.STAGE_TAPS
    assert text.count(" alltap_vdc\n") == 2 * (benches.STAGE_TAPS + 1)
    for k in range(1, benches.STAGE_TAPS + 1):
        assert f"XA{k} VDDA VSS S{k} F{k} RST T{k} alltap_arb" in text
        assert f'echo "step{k}_ps = $&step{k}_ps"' in text
    assert 'echo "mean_step_ps = $&mean_step_ps"' in text


def test_lsb_bench_reads_the_centres_of_codes_2_and_61():
    text = benches.lsb()
    assert "VVC VC 0 {vref+-29.5*0.009375}" in text
    assert "let vc = vr + 29.5 * 0.009375" in text
    assert "/ (59 * 0.009375)" in text
    assert "/ (12 * gain)" in text


def test_bow_bench_fires_every_cell_of_the_converter_and_prints_each_tap():
    text = benches.bow()
    assert "alltap_core\n" in text
    assert text.count(" alltap_vdc\n") == 4 * 31
    # every cell of the converter stands on NB here, so the stand-in for the others must be absent
    assert "CNB NB VSS" not in text
    assert "CNB NB VSS" in benches.stage()
    for k in range(1, 32):
        assert f'echo "tap {k} $&ts{k} $&tf{k}"' in text
        assert f"meas tran ts{k} when v(rs{k})=$&h rise=1" in text
        assert f"meas tran tf{k} when v(rf{k})=$&h rise=1" in text

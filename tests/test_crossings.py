import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import accuracy  # noqa: E402
import crossings  # noqa: E402
import kit  # noqa: E402


def test_standalone_swaps_the_block_include_for_models_and_blocks():
    deck = 'bench title\n.include "../spice/alltap_core.spice"\nV1 a 0 1\n.end\n'
    text = accuracy.standalone(deck, kit.CROSSINGS["ss_cold_rhcl"])
    assert text.startswith("bench title\n")
    assert '"../spice/' not in text and "V1 a 0 1" in text
    assert "alltap_core.spice" in text and "sky130_fd_sc_hd.spice" in text
    with pytest.raises(ValueError):
        accuracy.standalone("title\nV1 a 0 1\n", kit.CORNERS["tt"])


def test_crossed_passives_take_their_own_files():
    text = kit.header(kit.CROSSINGS["ff_hot_rhcl"])
    assert "parameters_res_high.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_high__cap_low.spice" in text and "parameters_fet_ff.spice" in text
    text = kit.header(kit.CORNERS["tt"])
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text
    with pytest.raises(ValueError):
        kit.header(kit.Corner("x", "tt", 1.8, 27, "nokit"))


def test_limits_come_from_the_rows():
    assert crossings.limits() == {"track": 0.1, "startup": 2}
    with pytest.raises(ValueError):
        crossings.limits(("signoff/alltap.limits.toml",))

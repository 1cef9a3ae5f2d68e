import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tdc_netlist  # noqa: E402


def test_reference_side_is_a_and_kicked_chain_is_the_slow_one():
    assert tdc_netlist.arbiter_inputs(32) == ("OUTR", "OUTI")
    assert tdc_netlist.arbiter_inputs(33) == ("RS1", "IF1")
    assert tdc_netlist.arbiter_inputs(31) == ("RF1", "IS1")
    assert tdc_netlist.arbiter_inputs(63) == ("RS31", "IF31")
    assert tdc_netlist.arbiter_inputs(1) == ("RF31", "IS31")
    assert tdc_netlist.CHAINS["RS"][1] and tdc_netlist.CHAINS["IS"][1]
    assert not tdc_netlist.CHAINS["RF"][1] and not tdc_netlist.CHAINS["IF"][1]


def test_every_tap_drives_one_arbiter():
    taps = [net for j in range(1, 64) for net in tdc_netlist.arbiter_inputs(j)]
    assert len(taps) == len(set(taps)) == 126


def test_no_arbiter_outside_the_range():
    for j in (0, 64):
        with pytest.raises(ValueError):
            tdc_netlist.arbiter_inputs(j)


def test_netlist_has_every_arbiter_and_cell():
    text = tdc_netlist.netlist()
    assert text.count(" alltap_arb\n") == 63
    assert text.count(" alltap_vdc\n") == 124


def test_one_chain_is_its_cells_with_their_kick_drivers():
    slow = tdc_netlist.chain("S", "IN", True, 2)
    assert slow[:3] == ["", "* chain S, kicked", "XS1 VDDA VSS IN S1 VREF NBU NBC SK1 RSTB alltap_vdc"]
    assert slow[8] == "XS2 VDDA VSS S1 S2 VREF NBU NBC SK2 RSTB alltap_vdc"
    assert len(slow) == 2 + 2 * 6
    fast = tdc_netlist.chain("F", "IN", False, 2)
    assert fast[2] == "XF1 VDDA VSS IN F1 VREF NBU NBC VSS RSTB alltap_vdc"
    assert sum(" FK1 " in line for line in fast) == 2


def test_chain_needs_a_stage():
    with pytest.raises(ValueError):
        tdc_netlist.chain("S", "IN", True, 0)


def test_converter_chains_are_built_by_drivers_and_chain():
    text = tdc_netlist.netlist()
    assert "\n".join(tdc_netlist.drivers()) in text
    for name, (source, slow) in tdc_netlist.CHAINS.items():
        assert "\n".join(tdc_netlist.chain(name, source, slow)) in text

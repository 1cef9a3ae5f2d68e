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


def test_slow_cells_carry_two_kicked_plates_and_fast_cells_none():
    for name, (_, slow) in tdc_netlist.CHAINS.items():
        lines = tdc_netlist.chain(name, "IN", slow)
        cells = [line.split() for line in lines if line.endswith(" alltap_vdc")]
        assert len(cells) == tdc_netlist.STAGES
        assert {cell[8] for cell in cells} == {"KS" if slow else "VSS"}
        assert {(cell[12], cell[13]) for cell in cells} == {("TGN", "TGP")}
        kicked = [line for line in lines if "cap_mim" in line and line.split()[2] == "KS"]
        assert len(kicked) == (tdc_netlist.STAGES if slow else 0)


def test_every_chain_cell_carries_its_plates():
    lines = tdc_netlist.chain("RS", "OUTR", True, 3)
    for k in (1, 2, 3):
        assert sum(line.startswith(f"XRS{k}U") and line.split()[1] == f"RSX{k}" for line in lines) == tdc_netlist.UNITS


def test_kicks_follow_the_closing_recharge_gate():
    devices = {line.split()[0]: line.split() for line in tdc_netlist.drivers() if line.startswith("X")}
    assert devices["XKD1N"][2] == "TGP"
    assert devices["XKSP"][2] == "KD1" and devices["XKSP"][3] == "VREF"
    assert devices["XTD1N"][2] == "RSTB"
    assert not any(name.startswith("XKF") for name in devices)


def test_chain_needs_a_stage():
    with pytest.raises(ValueError):
        tdc_netlist.chain("S", "IN", True, 0)


def test_converter_chains_are_built_by_drivers_and_chain():
    text = tdc_netlist.netlist()
    assert "\n".join(tdc_netlist.drivers()) in text
    for name, (source, slow) in tdc_netlist.CHAINS.items():
        assert "\n".join(tdc_netlist.chain(name, source, slow)) in text


def plate_sizes(text):
    sizes = set()
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if "sky130_fd_pr__cap_mim_m3_1" in fields:
            size = dict(field.split("=") for field in fields if "=" in field)
            sizes.add((float(size["w"]), float(size["l"])))
    return sizes


def test_every_plate_of_the_lines_and_chains_is_the_one_drawn_unit():
    # the kit's Magic rules ask at least 1.0 um of MIM width (capm.1)
    root = os.path.join(os.path.dirname(__file__), "..", "spice")
    texts = [tdc_netlist.netlist()]
    for name in ("alltap_vdc.spice", "alltap_line.spice"):
        with open(os.path.join(root, name)) as handle:
            texts.append(handle.read())
    sizes = set().union(*(plate_sizes(text) for text in texts))
    assert sizes == plate_sizes(tdc_netlist.UNIT)
    assert all(w == l >= 1.0 for w, l in sizes)

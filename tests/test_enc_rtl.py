import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import enc_tree  # noqa: E402


def test_tree_ends_one_bit_a_weight():
    heights, _ = enc_tree.reduce_layers(63)
    assert heights[0] == [63]
    assert heights[-1] == [1] * 6


def test_tree_adds_up_in_python():
    # evaluate the adder lists directly on a few words
    heights, adders = enc_tree.reduce_layers(63)
    for word in (0, 1, (1 << 63) - 1, 0x5555_5555_5555_5555 & ((1 << 63) - 1), 0x1234_5678_9ABC_DEF0):
        layer = {0: [(word >> index) & 1 for index in range(63)]}
        for group, row in zip(adders, heights[1:]):
            following = {weight: [0] * count for weight, count in enumerate(row)}
            for kind, weight, inputs, sum_index, carry_index in group:
                total = sum(layer[weight][index] for index in inputs)
                following[weight][sum_index] = total & 1
                if carry_index is not None:
                    following[weight + 1][carry_index] = total >> 1
            layer = following
        assert sum(layer[weight][0] << weight for weight in layer) == bin(word).count("1")


def test_committed_rtl_is_generated():
    assert (ROOT / "rtl" / "alltap_enc.sv").read_text() == enc_tree.render()


def test_cocotb_bench_against_reference():
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "run_cocotb.py")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:]


def test_reset_leaves_no_unknown_output():
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "reset.py")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout

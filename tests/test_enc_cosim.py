import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import enc_cosim  # noqa: E402


def rows(text):
    return [line.split() for line in text.splitlines()]


def test_vector_rows_follow_the_deck_order():
    table = rows(enc_cosim.vectors([(1 << 63) - 1, 1]))
    assert all(len(row) == 1 + 2 + 63 for row in table)
    times = [float(row[0]) for row in table]
    assert times == sorted(times)
    first_word = next(row for row in table if float(row[0]) == pytest.approx(enc_cosim.edge(2) + enc_cosim.SETTLE))
    assert first_word[3:] == ["1s"] * 63
    second_word = next(row for row in table if float(row[0]) == pytest.approx(enc_cosim.edge(3) + enc_cosim.SETTLE))
    assert second_word[3:-1] == ["0s"] * 62 and second_word[-1] == "1s"


def test_reset_releases_before_the_first_word():
    table = rows(enc_cosim.vectors([0]))
    release = next(float(row[0]) for row in table if row[2] == "1s")
    assert enc_cosim.edge(1) < release < enc_cosim.edge(2)


def waveform(code_at):
    lines = [" time v(C0) v(C1) v(C2) v(C3) v(C4) v(C5)"]
    for step in range(0, 2000):
        time = step * 1e-9
        code = code_at(time)
        lines.append(f"{time:.6e} " + " ".join(f"{1.8 * ((code >> bit) & 1):.3f}" for bit in range(6)))
    return "\n".join(lines) + "\n"


def test_codes_are_read_at_their_cycle():
    words = [(1 << 5) - 1, (1 << 40) - 1]
    reads = [enc_cosim.read_time(index) for index in range(len(words))]

    def code_at(time):
        if time < reads[0] - 50e-9:
            return 0
        return 5 if time < reads[1] - 50e-9 else 40

    assert enc_cosim.codes(waveform(code_at), words) == [5, 40]


def test_waveform_that_ends_early_fails():
    text = waveform(lambda time: 0).splitlines()[:100]
    with pytest.raises(ValueError):
        enc_cosim.codes("\n".join(text), [0, 0, 0])

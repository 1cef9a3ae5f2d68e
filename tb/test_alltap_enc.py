import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

WIDTH = 63
LATENCY = 2
SEED = 1361


def ones(word):
    return bin(word).count("1")


def thermometer_words():
    return [(1 << count) - 1 for count in range(WIDTH + 1)]


def bubble_words():
    """Thermometer codes with one or two bits flipped near and far from the transition."""
    generator = random.Random(SEED + 1)
    words = []
    for count in range(1, WIDTH):
        base = (1 << count) - 1
        words.append(base ^ (1 << (count - 1)) ^ (1 << count))
        words.append(base ^ (1 << generator.randrange(WIDTH)))
        words.append(base ^ (1 << generator.randrange(WIDTH)) ^ (1 << generator.randrange(WIDTH)))
    return words


def random_words(count=2000):
    generator = random.Random(SEED)
    return [generator.getrandbits(WIDTH) for _ in range(count)]


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 100, unit="ns").start())
    dut.therm.value = 0
    dut.rst_n.value = 0
    for _ in range(2):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def stream(dut, words):
    """One word a cycle, each code compared with the reference count LATENCY cycles later."""
    await start(dut)
    expected = []
    mismatches = []
    for word in list(words) + [0] * LATENCY:
        dut.therm.value = word
        expected.append((word, ones(word)))
        await FallingEdge(dut.clk)
        if len(expected) == LATENCY:
            sent, count = expected.pop(0)
            code = dut.code.value
            if not code.is_resolvable or int(code) != count:
                mismatches.append((sent, count, str(code)))
    for sent, count, code in mismatches[:10]:
        dut._log.error("code mismatch: therm %016x, count %d, code %s", sent, count, code)
    assert not mismatches, f"code mismatch in {len(mismatches)} of {len(words)} words"


@cocotb.test()
async def thermometer(dut):
    await stream(dut, thermometer_words())


@cocotb.test()
async def bubbles(dut):
    await stream(dut, bubble_words())


@cocotb.test()
async def random_patterns(dut):
    await stream(dut, random_words())


@cocotb.test()
async def reset_clears_code(dut):
    await start(dut)
    dut.therm.value = (1 << WIDTH) - 1
    for _ in range(LATENCY):
        await FallingEdge(dut.clk)
    assert int(dut.code.value) == WIDTH
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    assert int(dut.code.value) == 0, "code not cleared by reset"

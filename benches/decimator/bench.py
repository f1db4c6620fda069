import random

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import loop
from model.decimator import FULL_SCALE, RATIO, decimate

PERIOD_FS = 976_562_500         # 1.024 MHz
BIT_DELAY_NS = (5, 40)          # bit change after clk rises, range of the phases rows
SEED = 7
REPORTED = 10                   # mismatches logged in full


def streams():
    ideal = loop.Parameters.ideal()
    rng = np.random.default_rng(SEED)

    # Random density held for 256 bits at a time, so the words sweep the whole range with steps.
    density = np.repeat(rng.uniform(0.0, 1.0, 32), 256)
    scattered = (rng.uniform(0.0, 1.0, density.size) < density).astype(np.uint8)

    return {
        "tone": loop.simulate(loop.tone(16384, loop.FULL_SCALE * 10 ** (-6 / 20)), ideal, seed=0).bits,
        "dc": loop.simulate(np.full(4096, 0.2), loop.Parameters(), seed=0).bits,
        "ones": np.ones(1024, dtype=np.uint8),
        "zeros": np.zeros(1024, dtype=np.uint8),
        "random": scattered,
    }


def read(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return value.to_signed() if len(value) > 1 else int(value)


class Tally:
    def __init__(self, log):
        self.log = log
        self.words = 0
        self.wrong_words = set()
        self.wrong_flags = set()

    @property
    def failures(self):
        return len(self.wrong_words) + len(self.wrong_flags)

    def compare(self, stream, cycle, index, expected, seen, wrong):
        if seen == expected:
            return
        if (stream, index) not in wrong and self.failures < REPORTED:
            self.log.error("%s: word %d after edge %d reads %s, model %s", stream, index, cycle, seen, expected)
        wrong.add((stream, index))


async def run_stream(dut, name, bits, tally, delays):
    words, valid = decimate(bits)
    tally.words += words.size

    # RESET WITH THE CLOCK RUNNING
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.bitstream.value = int(bits[0])
    dut.rst_n.value = 1

    # DRIVE AND CHECK EVERY CYCLE
    for cycle in range(bits.size):
        await RisingEdge(dut.clk)
        await Timer(delays.randint(*BIT_DELAY_NS), unit="ns")
        if cycle + 1 < bits.size:
            dut.bitstream.value = int(bits[cycle + 1])
        await FallingEdge(dut.clk)

        index = (cycle + 1) // RATIO - 1
        if index < 0:
            tally.compare(name, cycle, index, 0, read(dut.valid), tally.wrong_flags)
            continue
        tally.compare(name, cycle, index, int(words[index]), read(dut.word), tally.wrong_words)
        tally.compare(name, cycle, index, int(valid[index]), read(dut.valid), tally.wrong_flags)


@cocotb.test()
async def words_match_model(dut):
    chosen = streams()
    expected = np.concatenate([words[valid] for words, valid in map(decimate, chosen.values())])
    assert FULL_SCALE in expected and -FULL_SCALE in expected, "the streams must reach both full-scale words"

    Clock(dut.clk, PERIOD_FS, unit="fs").start()
    tally = Tally(dut._log)
    delays = random.Random(SEED)
    for name, bits in chosen.items():
        before = tally.failures
        await run_stream(dut, name, np.asarray(bits), tally, delays)
        words, valid = decimate(bits)
        print(f"{name}: {words.size} words, valid ones from {words[valid].min()} to {words[valid].max()}, "
              f"{tally.failures - before} failing", flush=True)

    print(f"failures = {tally.failures}", flush=True)
    print(f"words_checked = {tally.words}", flush=True)

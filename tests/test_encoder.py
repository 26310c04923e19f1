# ----------------------------------------------------------------------------
# test_encoder.py  encoder model against the RTL and its bench
# ----------------------------------------------------------------------------

import os
import random
import shutil
import subprocess
from pathlib import Path

import pytest

from mouse_ladder.measure import encoder
from mouse_ladder.measure.encoder import EncoderError

ROOT     = Path(__file__).resolve().parent.parent
BENCH    = ROOT / "tests" / "cases" / "encoder_bench.v"
RTL      = ROOT / "rtl" / "digital.v"
CELLS    = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
SEED     = 16
PATTERNS = 400


def thermometer(code):
    return [1 if k < code else 0 for k in range(31)]


def flipped(code, places):
    bits = thermometer(code)
    for place in places:
        bits[place] ^= 1
    return bits


def single_bubbles():
    """(code, place) of every single flip that the digital block's bench calls a bubble."""
    return [(code, place) for code in range(32) for place in range(31) if place not in (code - 1, code)]


def bench_expects(code, place):
    if place == code + 1:
        return code + 1
    if place == code - 2:
        return code - 1
    return code


def words():
    """Every code, every single flip and fixed-seed words of two to six flips."""
    out = [thermometer(code) for code in range(32)]
    out += [flipped(code, [place]) for code in range(32) for place in range(31)]
    generator = random.Random(SEED)
    for _ in range(PATTERNS):
        code = generator.randrange(32)
        out.append(flipped(code, generator.sample(range(31), generator.randint(2, 6))))
    return out


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_every_code():
    assert [encoder.encode(thermometer(code)) for code in range(32)] == list(range(32))


def test_every_single_bubble_as_the_bench_expects():
    wrong = [(code, place, encoder.encode(flipped(code, [place])), bench_expects(code, place))
             for code, place in single_bubbles()
             if encoder.encode(flipped(code, [place])) != bench_expects(code, place)]
    assert len(single_bubbles()) == 32 * 31 - 62
    assert wrong == []


def test_bubble_beside_the_transition_by_hand():
    # Code 12 with T14 set reads as code 13, with T11 cleared as code 11
    assert encoder.encode(flipped(12, [13])) == 13
    assert encoder.encode(flipped(12, [10])) == 11
    assert encoder.encode(flipped(12, [20])) == 12
    assert encoder.encode(flipped(12, [3])) == 12


def test_two_surviving_edges_or_together_by_hand():
    # T1 to T3 and T6 to T8 set: the vote leaves edges at 3 and 8, and D is 3 | 8
    bits = [1, 1, 1, 0, 0, 1, 1, 1] + [0] * 23
    assert encoder.encode(bits) == 0b00011 | 0b01000 == 11


def test_ends_of_the_word():
    # The one below T1 votes a cleared T1 back, the zero above T31 votes a lone T31 out
    assert encoder.encode([0, 1] + [0] * 29) == 1
    assert encoder.encode([0, 0, 1] + [0] * 28) == 0
    assert encoder.encode([1] * 29 + [0, 1]) == 30
    assert encoder.encode([1] * 28 + [0, 0, 1]) == 28


def test_code_at_a_voltage():
    levels = [0.625 + 0.025 * k for k in range(1, 32)]
    assert encoder.code_at(levels, 0.60) == 0
    assert encoder.code_at(levels, levels[0]) == 1
    assert encoder.code_at(levels, levels[20] - 1e-6) == 20
    assert encoder.code_at(levels, levels[20]) == 21
    assert encoder.code_at(levels, 1.45) == 31


def test_garbled_word_fails():
    with pytest.raises(EncoderError, match="not a list"):
        encoder.encode(None)
    with pytest.raises(EncoderError, match="not a list"):
        encoder.encode("1" * 31)
    with pytest.raises(EncoderError, match="30 comparator bits"):
        encoder.encode([1] * 30)
    with pytest.raises(EncoderError, match="T5"):
        encoder.encode([1] * 4 + [2] + [0] * 26)


# ----------------------------------------------------------------------------
# RTL
# ----------------------------------------------------------------------------

def simulate(patterns, folder):
    """D of the digital block for each word, from Icarus Verilog on the RTL."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (cells / name).exists():
            pytest.fail(f"no {name} in {cells}")

    table = folder / "words.hex"
    table.write_text("".join(f"{sum(bit << k for k, bit in enumerate(bits)):08x}\n" for bits in patterns))

    # The kit's functional cell models, without timing checks, at zero delay
    program = folder / "encoder_bench.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "encoder_bench",
                            "-o", str(program), str(BENCH), str(RTL), str(cells / "primitives.v"),
                            str(cells / "sky130_fd_sc_hd.v")], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    run = subprocess.run(["vvp", "-n", str(program), f"+words={table}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "BENCH FAIL" not in run.stdout, run.stdout
    assert f"BENCH END {len(patterns)}" in run.stdout, run.stdout[-2000:]

    codes = {}
    for line in run.stdout.splitlines():
        if line.startswith("WORD "):
            _, index, word, code = line.split()
            codes[int(index)] = (int(word, 16), int(code))
    assert sorted(codes) == list(range(len(patterns)))
    return [codes[index] for index in range(len(patterns))]


def test_rtl_gives_the_model_codes(tmp_path):
    patterns = words()
    assert len(patterns) == 32 + 32 * 31 + PATTERNS
    found = simulate(patterns, tmp_path)
    wrong = []
    for bits, (word, code) in zip(patterns, found):
        assert word == sum(bit << k for k, bit in enumerate(bits))
        if code != encoder.encode(bits):
            wrong.append((f"{word:08x}", code, encoder.encode(bits)))
    assert wrong == []


def test_rtl_bench_reads_the_bubble_rule(tmp_path):
    patterns = [flipped(code, [place]) for code, place in single_bubbles()]
    found = simulate(patterns, tmp_path)
    wrong = [(code, place, d) for (code, place), (_, d) in zip(single_bubbles(), found)
             if d != bench_expects(code, place)]
    assert wrong == []

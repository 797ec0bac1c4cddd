import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import make_benches  # noqa: E402
from make_benches import Bench, expected  # noqa: E402

BLANK = [0] * make_benches.WORDS


def reads(checks):
    return [(check.cycle, check.data) for check in checks]


# EXPECTED READS

def test_known_sequence_with_same_word_read_and_write():
    bench = Bench("known")
    bench.write(3, 0x1234)
    bench.read(3)
    bench.read_write(3, 3, 0xBEEF)
    bench.read(3)
    checks, final = expected(bench, BLANK)
    assert reads(checks) == [(1, 0x1234), (2, 0x1234), (3, 0xBEEF)]
    assert final[3] == 0xBEEF
    assert final[:3] == [0, 0, 0] and final[4:] == [0] * 12


def test_same_writes_in_both_orders():
    forward, backward = Bench("forward"), Bench("backward")
    forward.write(5, 0x00FF)
    forward.write(5, 0xFF00)
    forward.read(5)
    backward.write(5, 0xFF00)
    backward.write(5, 0x00FF)
    backward.read(5)
    forward_checks, forward_final = expected(forward, BLANK)
    backward_checks, backward_final = expected(backward, BLANK)
    assert forward_checks[0].data == 0xFF00 and forward_final[5] == 0xFF00
    assert backward_checks[0].data == 0x00FF and backward_final[5] == 0x00FF


def test_unwritten_word_reads_its_initial_state():
    contents = make_benches.initial_contents()
    bench = Bench("initial")
    bench.write(2, 0xAAAA)
    bench.read(7)
    checks, final = expected(bench, contents)
    assert checks[0].data == contents[7]
    assert final[7] == contents[7] and final[2] == 0xAAAA


def test_initial_contents_match_the_cell_states():
    contents = make_benches.initial_contents()
    assert contents != make_benches.initial_contents(seed=make_benches.CELL_SEED + 1)
    assert len(set(contents)) > 8
    lines = make_benches.cell_states(contents)
    for row, bit in [(0, 0), (4, 9), (15, 15)]:
        line = next(l for l in lines if f"xcell_{row}_{bit}_q)" in l)
        assert ("_q)={vddao}" in line) == bool((contents[row] >> bit) & 1)


def test_refused_and_reset_accesses_change_nothing():
    bench = Bench("refused")
    bench.write(1, 0x1111, rst_n=0)
    bench.write(2, 0x2222, refused=True)
    bench.add(re=1, ra=1, refused=True, check="refused read")
    checks, final = expected(bench, BLANK)
    assert final == BLANK
    assert checks[0].data == 0


def test_rd_holds_and_clears_only_after_two_pd_edges():
    bench = Bench("hold")
    bench.write(4, 0x4444)
    bench.read(4)
    bench.sample("held")
    bench.add(pd=1, check="one PD edge")
    bench.sample("after a one-cycle pulse")
    bench.add(2, pd=1)
    bench.sample("after power-down")
    checks, _ = expected(bench, BLANK)
    assert [c.data for c in checks] == [0x4444, 0x4444, 0x4444, 0x4444, 0]


def test_out_of_range_access_fails():
    bench = Bench("garbled")
    with pytest.raises(ValueError):
        bench.write(16, 1)
    with pytest.raises(ValueError):
        bench.read(-1)
    with pytest.raises(ValueError):
        bench.write(0, 1 << 16)


# SEQUENCES

def test_march_reads_and_writes_different_words_and_both_values():
    bench = Bench("march")
    original = make_benches.Bench
    make_benches.Bench = lambda title, period_ns: bench
    try:
        make_benches.march_bench("march", 10.0)
    finally:
        make_benches.Bench = original
    checks, final = expected(bench, make_benches.initial_contents())
    same_word = [k for k, c in enumerate(bench.cycles) if c.re and c.we and c.ra == c.wa]
    assert len(same_word) == 1 and bench.cycles[same_word[0]].check == "read-first"
    values = {word: set() for word in range(make_benches.WORDS)}
    for check in checks:
        cycle = bench.cycles[check.cycle]
        if cycle.re:
            values[cycle.ra].add(check.data)
    for word in range(make_benches.WORDS):
        assert {make_benches.CHECKERBOARD, make_benches.INVERSE} <= values[word]
    assert len(bench.cycles) < 80


def test_deck_checks_carry_the_expected_words():
    text = make_benches.smoke()
    words = re.search(r"compose check_words values (.*)", text).group(1).split()
    assert words == [str(0xA5C3), str(0x3C5A), str(0xFFFF), str(0x0001)]
    final = re.search(r"compose final_words values (.*)", text).group(1).split()
    contents = make_benches.initial_contents()
    for word, data in {0: 0xA5C3, 5: 0x3C5A, 10: 0xFFFF, 15: 0x0001}.items():
        contents[word] = data
    assert final == [str(w) for w in contents]
    assert text.count(".ic v(xdut.xarray.xcell_") == 256


# TRANSIENT SETTINGS

def settings(deck):
    options = re.search(r"^\.options (.*)$", deck, re.M).group(1)
    step = re.search(r"^tran \S+ \S+ 0 (\S+) uic$", deck, re.M).group(1)
    return options, step


def test_delay_benches_take_the_tight_truncation_and_the_others_the_default():
    assert settings(make_benches.read_access()) == ("method=trap trtol=3 bypass=1", "300p")
    assert settings(make_benches.wakeup()) == ("method=trap trtol=3 bypass=1", "300p")
    assert settings(make_benches.march_bench("march", 10.0)) == ("method=trap trtol=7 bypass=1", "300p")
    assert settings(make_benches.power()) == ("method=trap trtol=7 bypass=1", "300p")


def test_power_run_stops_at_the_worst_window_end_after_launching_the_next_cycle():
    deck = make_benches.power()
    stop = float(re.search(r"^tran \S+ (\S+)n ", deck, re.M).group(1))
    ends = [float(t) for t in re.findall(r"i\(vvdd\) from=\S+n to=(\S+)n", deck)]
    assert stop == pytest.approx(max(ends))
    wa0 = re.search(r"^vwa0 wa0_source 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    last_launch = float(wa0[-2].rstrip("n"))
    assert stop - make_benches.Bench("").period_ns < last_launch < stop

# Band search of the logic

import pytest

from model import search

TARGET = 256
KEEP_MAX = 257


def test_constants_come_from_the_logic_package():
    assert search.logic_constant("SEARCH_WINDOW") == 256
    assert search.logic_constant("SEARCH_TARGET") == TARGET
    assert search.logic_constant("SEARCH_KEEP_MAX") == KEEP_MAX


def test_constant_missing_or_file_missing_fails(tmp_path):
    package = tmp_path / "package.sv"
    package.write_text("package p;\n  localparam int OTHER = 3;\nendpackage\n")
    with pytest.raises(ValueError):
        search.logic_constant("SEARCH_WINDOW", package)
    with pytest.raises(ValueError):
        search.logic_constant("SEARCH_WINDOW", tmp_path / "missing.sv")


def test_window_count():
    assert search.window_count(3.2e9, 100e6, 32, 256) == 256
    assert search.window_count(3.2e9 * (1 + 1.5 / 256), 100e6, 32, 256) == 257
    assert search.window_count(3.2e9 * (1 - 0.5 / 256), 100e6, 32, 256) == 255
    assert search.window_count(3.2e9, 50e6, 32, 256) == 512
    with pytest.raises(ValueError):
        search.window_count(0.0, 100e6, 32, 256)


class Counter:
    """Counts of a ladder that crosses the target just above one code, with the order of the windows."""

    def __init__(self, crossing, below=KEEP_MAX, above=KEEP_MAX + 1):
        self.crossing = crossing
        self.below = below
        self.above = above
        self.windows = []

    def __call__(self, code):
        self.windows.append(code)
        return self.below if code <= self.crossing else self.above


@pytest.mark.parametrize("end", range(16))
def test_the_code_above_every_end_was_counted_as_a_failed_trial(end):
    counter = Counter(end)
    code, counts = search.search_counts(counter, TARGET, KEEP_MAX)
    print(f"end {end:04b}: windows {[f'{trial:04b}' for trial in counter.windows]}")
    assert code == end

    # four windows, and the fifth only for 0000
    assert len(counter.windows) == (5 if end == 0 else 4)
    assert len(set(counter.windows)) == len(counter.windows)
    if end < 15:
        assert end + 1 in counter.windows[:4]
        assert counts[end + 1] > KEEP_MAX
    assert end in counts


@pytest.mark.parametrize("end", [0, 5, 14])
def test_the_nearer_neighbour_is_taken_and_a_tie_keeps_the_lower(end):
    # above nearer
    assert search.search_counts(Counter(end, 253, 258), TARGET, KEEP_MAX)[0] == end + 1
    assert search.search_counts(Counter(end, 250, 259), TARGET, KEEP_MAX)[0] == end + 1

    # below nearer, also above the target
    assert search.search_counts(Counter(end, 255, 258), TARGET, KEEP_MAX)[0] == end
    assert search.search_counts(Counter(end, 257, 260), TARGET, KEEP_MAX)[0] == end

    # tie
    assert search.search_counts(Counter(end, 254, 258), TARGET, KEEP_MAX)[0] == end


def test_the_top_code_has_no_neighbour():
    assert search.search_counts(Counter(15, 250), TARGET, KEEP_MAX)[0] == 15
    assert search.nearer(15, {15: 200}, TARGET) == 15


def test_nearer_refuses_codes_never_counted():
    with pytest.raises(ValueError):
        search.nearer(6, {7: 256}, TARGET)
    with pytest.raises(ValueError):
        search.nearer(6, {6: 256, 8: 258}, TARGET)


def test_search_on_frequencies_ends_on_the_nearest_band():
    ladder = {code: 2.88e9 * 1.0125 ** code for code in range(16)}
    ends = set()
    for step in range(200):
        fref = 88e6 + step * 0.1e6
        code, tried = search.search_code(ladder.get, fref, 32)
        counts = {band: search.window_count(ladder[band], fref, 32, 256) for band in range(16)}
        nearest = min(range(16), key=lambda band: (abs(counts[band] - TARGET), band))
        assert code == nearest, f"{fref / 1e6:.1f} MHz: code {code}, nearest {nearest}"
        assert set(tried) <= set(range(16)) and len(tried) in (4, 5)
        assert tried[code] == ladder[code]
        ends.add(code)
    print(f"codes reached from 88 to 108 MHz: {sorted(ends)}")
    assert ends == set(range(16))


def test_search_on_frequencies_at_the_ends_of_the_ladder():
    # entirely above: every trial fails and 0000 gets its fifth window
    code, tried = search.search_code(lambda code: 4e9, 100e6, 32)
    assert code == 0 and sorted(tried) == [0, 1, 2, 4, 8]

    # entirely below: every trial is kept
    code, tried = search.search_code(lambda code: 2e9, 100e6, 32)
    assert code == 15 and sorted(tried) == [8, 12, 14, 15]

    # 0001 fails at 258 and is nearer than 0000 at 253
    ladder = {code: 100e6 / 8 * (253.5 + 5 * code) for code in range(16)}
    code, tried = search.search_code(ladder.get, 100e6, 32)
    assert code == 1 and sorted(tried) == [0, 1, 2, 4, 8]

    # 0001 at 257 is kept, so 0000 is not counted
    ladder = {code: 100e6 / 8 * (253.5 + 3.5 * code) for code in range(16)}
    code, tried = search.search_code(ladder.get, 100e6, 32)
    assert code == 1 and sorted(tried) == [1, 2, 4, 8]


def test_window_reads():
    assert search.window_reads(3.2e9, 100e6, 32, 256) == (256,)
    assert search.window_reads(3.2e9 * 257.5 / 256, 100e6, 32, 256) == (257, 258)
    assert search.window_reads(3.2e9 * 255.2 / 256, 100e6, 32, 256) == (255, 256)


def test_outcomes_of_a_count_within_one_of_the_keep_limit():
    # band 10 counts 257.5 and band 9 255.0 (the case at ss and 97.70 MHz): 257 keeps band 10 and
    # 258 leaves band 9, nearer at 255 than band 10 at 258
    counts = {code: 255.0 + 2.5 * (code - 9) for code in range(16)}
    ended, counted = search.search_outcomes(lambda code: search.window_reads(counts[code] * 12.5e6, 100e6, 32, 256))
    assert ended == {9, 10}
    assert {8, 10} <= counted

    # rounded down, the search takes band 10 alone
    code, _ = search.search_counts(lambda code: int(counts[code] // 1), TARGET, KEEP_MAX)
    assert code == 10


def test_outcomes_with_whole_counts_are_the_search_itself():
    counts = {code: 250 + 3 * code for code in range(16)}
    ended, counted = search.search_outcomes(lambda code: (counts[code],))
    code, held = search.search_counts(counts.get, TARGET, KEEP_MAX)
    assert ended == {code} and counted == set(held)


def test_outcomes_refuse_a_code_with_no_count():
    with pytest.raises(ValueError):
        search.search_outcomes(lambda code: ())

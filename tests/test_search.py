# Band search of the logic

import pytest

from model import search


def test_constants_come_from_the_logic_package():
    assert search.logic_constant("SEARCH_WINDOW") == 256
    assert search.logic_constant("SEARCH_KEEP_MAX") == 257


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


def test_search_reads_four_trials_and_ends_below_the_keep_limit():
    ladder = {code: 2.88e9 * 1.0125 ** code for code in range(16)}
    for fref in (97.5e6, 100e6, 102.5e6):
        code, tried = search.search_code(ladder.get, fref, 32)
        print(f"{fref / 1e6:g} MHz: code {code}, trials {sorted(tried)}")
        assert len(tried) == 4
        assert search.window_count(ladder[code], fref, 32, 256) <= 257
        if code < 15:
            assert search.window_count(ladder[code + 1], fref, 32, 256) > 257

    # a ladder entirely above or below the target ends at a code's end
    assert search.search_code(lambda code: 4e9, 100e6, 32)[0] == 0
    assert search.search_code(lambda code: 2e9, 100e6, 32)[0] == 15

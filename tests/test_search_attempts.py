# Band search variants of the development script

import pytest

from benches.dev import search_attempts
from model import search

UNIT = 100e6 * 32 / 256


def test_read_pairs_step_where_either_count_steps():
    assert search_attempts.read_pairs(UNIT * 256, 100e6) == ((256, 512),)
    assert search_attempts.read_pairs(UNIT * 257.5, 100e6) == ((257, 515), (258, 515))
    assert search_attempts.read_pairs(UNIT * 257.2, 100e6) == ((257, 514), (257, 515), (258, 515))


@pytest.mark.parametrize("start", [250.0, 251.3, 252.6, 253.9])
def test_present_search_matches_the_model_on_one_phase(start):
    centres = {band: UNIT * (start + 2.4 * band) for band in range(16)}
    for step in range(40):
        fref = 98e6 + 0.1e6 * step
        ended = search_attempts.outcomes(search_attempts.present(), centres, fref, every_phase=False)
        expected, _ = search.search_code(centres.__getitem__, fref, 32)
        assert ended == {expected}


def test_a_second_window_resolves_a_count_of_258():
    # band 10 counts 257.8 and band 9 255.4
    centres = {band: UNIT * (255.4 + 2.4 * (band - 9)) for band in range(16)}
    assert search_attempts.outcomes(search_attempts.present(), centres, 100e6) == {9, 10}
    assert search_attempts.outcomes(search_attempts.present(258, 516), centres, 100e6) == {10}
    assert search_attempts.outcomes(search_attempts.present(258, 515), centres, 100e6) == {9, 10}

# Levels read by the preset tracking script

import pytest

from benches.dev import preset_tracking

LOG = """Note: op finished
vba = 1.152816
vbb = 1.152844
ct_a = 0.206088
ct_b = 0.206118
i_bias = 2.0159e-05
"""


def test_levels_read_by_name():
    levels = preset_tracking.read_levels(LOG)
    assert levels["vba"] == pytest.approx(1.152816)
    assert levels["ct_a"] == pytest.approx(0.206088)
    assert levels["i_bias"] == pytest.approx(20.159e-6)


def test_levels_keep_their_order_free():
    reordered = "\n".join(reversed(LOG.splitlines()))
    assert preset_tracking.read_levels(reordered) == preset_tracking.read_levels(LOG)


@pytest.mark.parametrize("text", ["", LOG.replace("vbb = 1.152844\n", ""), LOG.replace("1.152816", "nan-ish"),
                                  LOG + "vba = 1.2\n"])
def test_levels_refuse_missing_garbled_or_repeated(text):
    with pytest.raises(ValueError):
        preset_tracking.read_levels(text)

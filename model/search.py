# Band search of the logic

import math
import re
from pathlib import Path

LOGIC_PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "fogel_logic_pkg.sv"
CODE_BITS = (8, 4, 2, 1)


def logic_constant(name, path=LOGIC_PACKAGE):
    """Value of an integer localparam of the logic's package."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"logic package {path} does not exist")
    text = re.sub(r"//[^\n]*", " ", path.read_text())
    found = re.findall(rf"localparam\s+int\s+{re.escape(name)}\s*=\s*([0-9]+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"expected one integer {name} in {path.name}, found {len(found)}")
    return int(found[0])


def window_count(frequency, fref, n, window):
    """Divided-clock edges in a window of reference cycles, as read when the window opens just after an edge.

    A window that opens at another phase can read one more.
    """
    if not (frequency > 0 and fref > 0 and n > 0 and window > 0):
        raise ValueError("frequency, reference, division and window must be positive")
    return math.floor(window * frequency / (n * fref))


def search_code(frequency_of, fref, n, window=None, keep_max=None):
    """The logic's binary search over {mode, bank}: a trial bit stays set when its count is keep_max or less.

    Returns the code and the frequency of every trial, which frequency_of gives at the preset vtune.
    """
    window = logic_constant("SEARCH_WINDOW") if window is None else window
    keep_max = logic_constant("SEARCH_KEEP_MAX") if keep_max is None else keep_max
    code = 0
    tried = {}
    for bit in CODE_BITS:
        trial = code | bit
        tried[trial] = float(frequency_of(trial))
        if window_count(tried[trial], fref, n, window) <= keep_max:
            code = trial
    return code, tried

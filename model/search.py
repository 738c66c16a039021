# Band search of the logic

import math
import re
from pathlib import Path

LOGIC_PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "fogel_logic_pkg.sv"
CODE_BITS = (8, 4, 2, 1)
TOP_CODE = 15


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


def window_reads(frequency, fref, n, window):
    """Every count a window can read: rounded down, and one more unless the count is whole."""
    low = window_count(frequency, fref, n, window)
    exact = window * frequency / (n * fref)
    return (low,) if low == exact else (low, low + 1)


def nearer(code, counts, target):
    """The code or the one above it, whichever count lies nearer the target, the code itself on a tie."""
    if code not in counts:
        raise ValueError(f"code {code:04b} was never counted")
    if code == TOP_CODE:
        return code
    if code + 1 not in counts:
        raise ValueError(f"code {code + 1:04b} above {code:04b} was never counted")
    if abs(counts[code + 1] - target) < abs(counts[code] - target):
        return code + 1
    return code


def search_counts(count_of, target=None, keep_max=None):
    """The logic's search on counts: binary trials kept at keep_max or below, then the nearer neighbour.

    count_of gives a code's count, and is called in the logic's order of windows. Returns the code
    and every count, 0000 holding its fifth count when every trial failed.
    """
    target = logic_constant("SEARCH_TARGET") if target is None else target
    keep_max = logic_constant("SEARCH_KEEP_MAX") if keep_max is None else keep_max
    code = 0
    counts = {}
    for bit in CODE_BITS:
        trial = code | bit
        counts[trial] = count_of(trial)
        if counts[trial] <= keep_max:
            code = trial
    if code == 0:
        counts[0] = count_of(0)
    return nearer(code, counts, target), counts


def search_code(frequency_of, fref, n, window=None, target=None, keep_max=None):
    """The code that the logic's search ends on, from each code's frequency at the preset vtune.

    Returns the code and the frequency of every code counted, which frequency_of gives.
    """
    window = logic_constant("SEARCH_WINDOW") if window is None else window
    tried = {}

    def count_of(code):
        tried[code] = float(frequency_of(code))
        return window_count(tried[code], fref, n, window)

    code, _ = search_counts(count_of, target, keep_max)
    return code, tried


def search_outcomes(reads_of, target=None, keep_max=None):
    """Every code that the logic's search can end on, each count read as any of its possible values.

    reads_of gives the counts that a code's window can read. Returns the set of codes and the set of
    codes counted on the way.
    """
    ended, counted = set(), set()
    paths = [()]
    while paths:
        path = paths.pop()
        branches = []

        def count_of(code):
            options = reads_of(code)
            if not options:
                raise ValueError(f"code {code:04b} can read no count")
            index = len(branches)
            branches.append(len(options))
            counted.add(code)
            return options[path[index]] if index < len(path) else options[0]

        code, _ = search_counts(count_of, target, keep_max)
        ended.add(code)

        # every other read of a window after the path's fixed ones starts a path of its own
        for index in range(len(path), len(branches)):
            for choice in range(1, branches[index]):
                paths.append(path + (0,) * (index - len(path)) + (choice,))
    return ended, counted

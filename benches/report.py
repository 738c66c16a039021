# Bench progress lines and figures

import math
import os
import sys


class BenchError(RuntimeError):
    pass


def say(text, part=None):
    """A progress line, tagged with the corner and the part of the bench."""
    tag = f"[{os.environ.get('SIGNOFF_CORNER', '?')}] " + (f"{part}: " if part else "")
    _line(tag + text)


def figure(name, value):
    """A figure line as the sign-off reads it; a value that is not a number fails."""
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not a number")
    _line(f"{name} = {value:.6g}")


def _line(text):
    # one write per line, so that lines printed from the bench's threads never run into each other
    sys.stdout.write(text + "\n")
    sys.stdout.flush()

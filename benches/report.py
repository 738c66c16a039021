# Bench progress lines and figures

import math
import os


class BenchError(RuntimeError):
    pass


def say(text, part=None):
    """A progress line, tagged with the corner and the part of the bench."""
    tag = f"[{os.environ.get('SIGNOFF_CORNER', '?')}] " + (f"{part}: " if part else "")
    print(tag + text, flush=True)


def figure(name, value):
    """A figure line as the sign-off reads it; a value that is not a number fails."""
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)

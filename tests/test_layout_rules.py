# Kit rules outside the sign-off deck

import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "npc_enclosure.drc"
COUNT = re.compile(r"^licon\.15 markers (\d+) of (\d+) poly licons$")


def markers(gds):
    """Run the rule on a GDS file; returns (markers, poly licons). Fails when KLayout is missing or its output unread."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the path"
    run = subprocess.run([klayout, "-b", "-r", str(RULES), "-rd", f"gds={gds}"],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr + run.stdout
    counts = [COUNT.match(line) for line in run.stdout.splitlines()]
    counts = [m for m in counts if m]
    assert len(counts) == 1, f"no count line in KLayout's output:\n{run.stdout}{run.stderr}"
    return int(counts[0].group(1)), int(counts[0].group(2))


def test_bank_npc_encloses_poly_licons(tmp_path):
    gds = tmp_path / "osc_bank.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "osc_bank.py"), str(gds)], check=True,
                   capture_output=True, text=True)
    found, licons = markers(gds)
    assert licons > 0
    assert found == 0


@pytest.mark.parametrize("margin, expected", [(0.1, 0), (0.09, 4)])
def test_rule_reads_a_short_enclosure(tmp_path, margin, expected):
    # Draw one poly contact with its npc at the margin
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    cell.add(gdstk.rectangle((0, 0), (0.5, 0.5), layer=66, datatype=20))
    cell.add(gdstk.rectangle((0.165, 0.165), (0.335, 0.335), layer=66, datatype=44))
    cell.add(gdstk.rectangle((0.165 - margin, 0.165 - margin), (0.335 + margin, 0.335 + margin), layer=95, datatype=20))
    gds = tmp_path / "case.gds"
    library.write_gds(str(gds))
    assert markers(gds) == (expected, 1)

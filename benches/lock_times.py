# Cold lock and relock of the logic around the corner's model

import json
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "tb") not in sys.path:
    sys.path.insert(0, str(ROOT / "tb"))

from benches import osc, report  # noqa: E402
from benches.report import BenchError, figure  # noqa: E402

REFERENCE = 100e6
ATTEMPTS = 3

# The detector's lock window is designed at 0.5 ns; its bench shows it between 0.3 and 0.7 ns.
LOCK_WINDOW = 0.5e-9


class LockError(BenchError):
    pass


def say(text):
    report.say(text, "lock")


def plant_data(centres, preset, curves, row, offset=0.0):
    """Plant tables from the corner's measurements: the ladder at the preset vtune, the measured
    tuning curves, and the loop of the row's reference with its pump current per trim step and
    the detector and pump's static offset in s."""
    params = row["params"]
    unit = row["icp"] / (1 + row["trim"] / 16)
    loop = {name: float(params[name]) for name in ("r1", "c1", "c2", "r3", "c3", "cvt", "rs", "cs")}
    loop.update(pump_unit=unit, pump_offset=float(offset), kvco=float(row["kvco"]), n=int(params["n"]))
    return {
        "oscillator": {
            "preset_v": float(preset),
            "centres_ghz": [centres[band] / 1e9 for band in range(16)],
            "curves": {str(band): {"vtune_v": [float(v) for v in curve["vtune_v"]],
                                   "f_ghz": [float(f) / 1e9 for f in curve["f_hz"]]}
                       for band, curve in sorted(curves.items())},
        },
        "loop": loop,
        "detector": {"window": LOCK_WINDOW},
    }


def run_logic(folder, data):
    """Run the cocotb cold-lock test of the logic around the plant and return its result."""
    import logic_bench

    folder.mkdir(parents=True, exist_ok=True)
    plant_file = folder / "plant.json"
    plant_file.write_text(json.dumps(data, indent=1))
    results = folder / "lock_results.json"
    results.unlink(missing_ok=True)
    logic_bench.run_cocotb(folder, "model_lock", {"LOGIC_RESULTS": str(results), "LOGIC_PLANT": str(plant_file),
                                                  "LOGIC_REFERENCE": repr(REFERENCE)})
    if not results.is_file():
        raise LockError("the cold-lock run wrote no results")
    return json.loads(results.read_text())


def settled(result, key, run_key, label):
    """A settling time in us, or the run's length as a lower bound when the error never settled."""
    value = result[key]
    if math.isfinite(value):
        return value * 1e6
    say(f"{label}: the phase error did not stay under 20 ps within the {result[run_key] * 1e6:.1f} us run, "
        "so the figure is the run's length, a lower bound")
    return result[run_key] * 1e6


def lock_bench(header, netlist, folder, rows, centres, preset, measured, offset=0.0):
    """Cold lock and relock figures with the SystemVerilog logic around this corner's plant.

    offset is the detector and pump's static offset in s, the error at which they give no net
    charge, so the plant's loop settles there as the transistors do.
    """
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    row = next((row for row in rows if row["fref"] == REFERENCE), None)
    if row is None:
        raise LockError(f"no model row at {REFERENCE / 1e6:g} MHz")
    curves = dict(measured)
    place = Path(folder) / "lock"

    # measure the curve of any band that the logic closes on without one
    for _ in range(ATTEMPTS):
        say(f"logic around the plant at {REFERENCE / 1e6:g} MHz, curves of bands {sorted(curves)}")
        result = run_logic(place, plant_data(centres, preset, curves, row, offset))
        band = result.get("missing_band")
        if band is None:
            break
        if band in curves:
            raise LockError(f"band {band} has a curve but the plant found none")
        say(f"the logic chose band {band}, whose curve was not measured: measuring it")
        curves.update(osc.tuning_curves(header, netlist, Path(folder) / "lock_curves", [band], jobs=1))
    else:
        raise LockError(f"the logic still closed on a band without a curve after {ATTEMPTS} runs")

    for key in ("cold_lock_s", "relock_step_s", "relock_dropout_s", "searches_after", "hold_raised"):
        if key not in result:
            raise LockError(f"the cold-lock run left out {key}")
    if not result["hold_raised"]:
        say("hold was not raised in the dropout")
    say(f"band {result['band']} chosen, {result['searches_cold']} search at cold start")
    figure("cold_lock_us", settled(result, "cold_lock_s", "cold_run_s", "cold lock"))
    figure("relock_step_us", settled(result, "relock_step_s", "step_run_s", "0.5% step"))
    figure("relock_dropout_us", settled(result, "relock_dropout_s", "dropout_run_s", "2 us dropout"))
    figure("relock_searches", result["searches_after"])
    figure("lock_band", result["band"])
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("lock_cpu_s", (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime))
    return result

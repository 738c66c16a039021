#!/usr/bin/env python3
# Sizing tables from the kit devices
#
# The decks load the typical models themselves (section tt of the combined
# sky130.lib.spice under $PDK_ROOT) at 27 C, because `make tables` runs without
# the sign-off tool and its header.

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.3, 0.5, 1.0, 2.0]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.3, 0.5, 1.0, 2.0]},
    # The lvt model bins start at 0.15 um for the nfet and at 0.35 um for the pfet.
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.15, 0.3, 0.5, 1.0, 2.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0, 2.0]},
}
WIDTH = 5.0
VDS = 0.9
VGS_STEP = 0.01
VGS_MAX = 1.8

INVERTER_WIDTHS = [0.5, 1.0, 2.0, 4.0]
LOADS_FF = [5, 10, 20, 50]
VDD = 1.8

PARALLEL_RUNS = 2

OP_PARAMETERS = ["id", "gm", "gds", "cgg", "cgso", "cgdo"]


def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("tables: PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"tables: no model library at {library}")
    return library


def diffusion(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def device_path(device, index):
    return f"@m.x{index}.msky130_fd_pr__{device}"


# gm/ID deck
def gmid_deck(device, library, folder):
    polarity = DEVICES[device]["polarity"]
    lengths = DEVICES[device]["lengths"]
    lines = [
        f"gm/ID sweep of sky130_fd_pr__{device}",
        f".lib {library} tt",
        ".temp 27",
        f"vd d 0 {polarity * VDS}",
        "vg g 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(
            f"x{index} d g 0 0 sky130_fd_pr__{device} l={length} w={WIDTH} nf=1 {diffusion(WIDTH)}"
        )

    saves = [f"{device_path(device, index)}[{name}]"
             for index in range(len(lengths)) for name in OP_PARAMETERS]
    stop = polarity * VGS_MAX
    step = polarity * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg 0 {stop} {step}",
        f"wrdata {folder}/gmid_{device}.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# inverter delay deck
def delay_deck(library, folder):
    lines = [
        "Inverter delay of the kit devices",
        f".lib {library} tt",
        ".temp 27",
        f"vdd vdd 0 {VDD}",
        "vin src 0 pulse(0 1.8 200p 50p 50p 1.5n 3.2n)",
    ]
    vectors = []
    for width in INVERTER_WIDTHS:
        for load in LOADS_FF:
            tag = f"w{int(width * 10)}c{load}"
            lines.append(f"* cell {tag}")
            # Drive each inverter from a copy of itself, so its input edge is the real one
            for stage, (gate, drain) in enumerate([("src", f"a_{tag}"), (f"a_{tag}", f"y_{tag}")]):
                lines.append(
                    f"xn{stage}_{tag} {drain} {gate} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={width} nf=1 {diffusion(width)}"
                )
                lines.append(
                    f"xp{stage}_{tag} {drain} {gate} vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={2 * width} nf=1 {diffusion(2 * width)}"
                )
            lines.append(f"cl_{tag} y_{tag} 0 {load}f")
            vectors += [f"v(a_{tag})", f"v(y_{tag})"]

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "tran 0.5p 3.4n",
        f"wrdata {folder}/delay.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
    )


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    print(f"tables: running {deck.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                                stderr=subprocess.STDOUT, env=environment, cwd=folder)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|no such|not found|singular|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        detail = "\n  ".join(problems[:10])
        raise RuntimeError(f"{deck.name}: ngspice exit {result.returncode}\n  {detail}")
    print(f"tables: finished {deck.name}", flush=True)
    return name


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names):
        raise RuntimeError(f"{path}: {len(names)} names against {data.shape[1]} columns")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, key, path):
    key = key.lower()
    if key not in table:
        raise RuntimeError(f"{path}: no vector {key}")
    values = table[key]
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{path}: {key} has missing values")
    return values


# gm/ID tables
def write_gmid_tables(device, folder):
    path = folder / f"gmid_{device}.dat"
    table = read_wrdata(path)
    scale_key = next(iter(table))
    vgs = np.abs(table[scale_key])
    summary = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        prefix = device_path(device, index)
        current = np.abs(column(table, f"{prefix}[id]", path))
        gm = np.abs(column(table, f"{prefix}[gm]", path))
        gds = np.abs(column(table, f"{prefix}[gds]", path))
        # fT takes the overlap capacitances too, since cgg of BSIM4 is intrinsic only
        gate_cap = (np.abs(column(table, f"{prefix}[cgg]", path))
                    + np.abs(column(table, f"{prefix}[cgso]", path))
                    + np.abs(column(table, f"{prefix}[cgdo]", path)))
        floor = 1e-18
        gm_over_id = gm / np.maximum(current, floor)
        gain = gm / np.maximum(gds, floor)
        ft_ghz = gm / (2 * math.pi * gate_cap) / 1e9

        out = folder / f"gmid_{device}_l{length:g}.csv"
        with open(out, "w") as handle:
            handle.write("vgs,id_per_w,gm_over_id,gm_over_gds,ft_ghz\n")
            for row in zip(vgs, current / WIDTH, gm_over_id, gain, ft_ghz):
                handle.write("{:.3f},{:.6e},{:.5g},{:.5g},{:.5g}\n".format(*row))

        # Summarise at gm/ID 10 on the falling side of the curve
        peak = int(np.argmax(gm_over_id))
        falling = np.arange(peak, len(vgs))
        crossing = falling[gm_over_id[falling] <= 10.0]
        if crossing.size == 0:
            raise RuntimeError(f"{out.name}: gm/ID never falls to 10")
        at = crossing[0]
        summary.append((device, length, gm_over_id[peak], vgs[at], current[at] / WIDTH,
                        gain[at], ft_ghz[at], ft_ghz.max()))
    return summary


# delay table
def write_delay_table(folder):
    path = folder / "delay.dat"
    table = read_wrdata(path)
    time = next(iter(table.values()))
    rows = []
    for width in INVERTER_WIDTHS:
        for load in LOADS_FF:
            tag = f"w{int(width * 10)}c{load}"
            vin = column(table, f"v(a_{tag})", path)
            vout = column(table, f"v(y_{tag})", path)
            # The input sees a falling then a rising edge, the output the reverse
            in_fall, in_rise = edge_times(time, vin, VDD / 2)
            out_rise, out_fall = edge_times(time, vout, VDD / 2, first_rising=True)
            tpd = 0.5 * ((out_rise - in_fall) + (out_fall - in_rise))
            rows.append((width, load, tpd * 1e12))

    out = folder / "delay_inv.csv"
    with open(out, "w") as handle:
        handle.write("w_um,load_ff,tpd_ps\n")
        for row in rows:
            handle.write("{:g},{:g},{:.2f}\n".format(*row))
    return rows


def edge_times(time, value, level, first_rising=False):
    above = value > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in changes:
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        times.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    first = [t for t, rising in times if rising == first_rising]
    second = [t for t, rising in times if rising != first_rising]
    if not first or not second:
        raise RuntimeError("delay: an edge is missing")
    later = [t for t in second if t > first[0]]
    if not later:
        raise RuntimeError("delay: the second edge is missing")
    return first[0], later[0]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: tables.py OUTPUT_FOLDER")
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = model_library()
    write_spiceinit(folder)

    # Run the decks two at a time
    decks = {f"gmid_{device}": gmid_deck(device, library, folder) for device in DEVICES}
    decks["delay"] = delay_deck(library, folder)
    failures = []
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run_deck, folder, name, text) for name, text in decks.items()]
        for future in futures:
            try:
                future.result()
            except RuntimeError as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"tables: FAIL {failure}", file=sys.stderr)
        sys.exit(1)

    # Write the tables
    try:
        summary = []
        for device in DEVICES:
            summary += write_gmid_tables(device, folder)
        delays = write_delay_table(folder)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"tables: FAIL {error}", file=sys.stderr)
        sys.exit(1)

    # Print the summary
    print("\ntables: at gm/ID = 10 (W = 5 um, |VDS| = 0.9 V, tt, 27 C)")
    print(f"{'device':<15}{'L um':>6}{'peak gm/ID':>12}{'|VGS| V':>9}{'ID/W uA/um':>12}{'gm/gds':>8}{'fT GHz':>8}{'max fT':>8}")
    for device, length, peak, vgs, density, gain, ft, ft_max in summary:
        print(f"{device:<15}{length:>6g}{peak:>12.1f}{vgs:>9.3f}{density * 1e6:>12.2f}{gain:>8.1f}{ft:>8.1f}{ft_max:>8.1f}")

    print("\ntables: inverter delay tpd (ps), nfet W, pfet 2W, L 0.15")
    print(f"{'W um':>6}" + "".join(f"{load:>8g}fF" for load in LOADS_FF))
    for width in INVERTER_WIDTHS:
        cells = [tpd for w, _, tpd in delays if w == width]
        print(f"{width:>6g}" + "".join(f"{tpd:>10.1f}" for tpd in cells))
    print(f"\ntables: wrote {len(summary)} gm/ID tables and delay_inv.csv to {folder}")


if __name__ == "__main__":
    main()

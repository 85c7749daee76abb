#!/usr/bin/env python3
# THADL sizing study

import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from thadl import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "study" / "sizing"
DECKS = HERE / "decks"
CELLS = HERE / "thadl_sizing_cells.sp"
JOBS = 3

CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125)}
LOADS = (1e-15, 10e-15, 50e-15)
RAMP = 93e-12
T_RISE = 0.1e-9
PULSE_WIDTH = 6e-9
T_STOP = 13e-9

HEIGHT = 3.78
DRAWN = {
    "thadl_tgdly4_1": (5.28, 0.13),
    "thadl_hold_1": (7.68, 0.70),
}
KIT = {
    "sg13g2_dlygate4sd1_1": 3.84,
    "sg13g2_dlygate4sd2_1": 3.84,
    "sg13g2_dlygate4sd3_1": 4.32,
}
REFERENCE = "sg13g2_dlygate4sd3_1"
COLUMNS = "load tr tf slr slf qr qf".split()
SIZES = "wn0 wp0 wnt wpt lt wn1 wp1".split()


def say(text):
    print(text, flush=True)


def area(cell):
    if cell in KIT:
        return KIT[cell] * HEIGHT
    return DRAWN[cell][0] * HEIGHT


def estimated_area(cell, length):
    # Scale the drawn width by the four TG lengths, on the 0.48 um site grid
    drawn, drawn_length = DRAWN[cell]
    width = drawn + 4 * (length - drawn_length)
    return math.ceil(round(width / 0.48, 6)) * 0.48 * HEIGHT


def deck(cell, corner, loads, sizes=None, cells_path=None):
    library, vdd, temp = CORNERS[corner]
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    t_fall = T_RISE + RAMP + PULSE_WIDTH

    # Place the cell with its own port order
    if cell in KIT:
        instance = f"XDUT x a vdd 0 {cell}"
    else:
        values = " ".join(f"{key}={value}u" for key, value in (sizes or {}).items())
        instance = f"XDUT a x vdd 0 {cell} {values}".rstrip()

    lines = [
        f"THADL sizing study {cell} {corner} ({library}, {vdd} V, {temp} C)",
        f".lib cornerMOSlv.lib {library}",
        ".include sg13g2_stdcell.spice",
        f".include {cells_path or '../' + CELLS.name}",
        f".temp {temp}",
        ".options method=gear",
        "",
        f"VDD vdd 0 {vdd}",
        f"VA a 0 pulse(0 {vdd} {T_RISE:g} {RAMP:g} {RAMP:g} {PULSE_WIDTH:g} 30n)",
        instance,
        f"CL x 0 {loads[0]:g}",
        "",
        ".control",
        "set num_threads=1",
        f"echo \"# {cell} {corner} vdd={vdd} temp={temp} columns: {' '.join(COLUMNS)}\" > result.txt",
        f"foreach cl {' '.join(f'{load:g}' for load in loads)}",
        "  alter CL $cl",
        f"  tran 2p {T_STOP:g}",
        f"  meas tran tr trig v(a) val={half:g} rise=1 targ v(x) val={half:g} rise=1",
        f"  meas tran tf trig v(a) val={half:g} fall=1 targ v(x) val={half:g} fall=1",
        f"  meas tran slr trig v(x) val={low:g} rise=1 targ v(x) val={high:g} rise=1",
        f"  meas tran slf trig v(x) val={high:g} fall=1 targ v(x) val={low:g} fall=1",
        f"  meas tran qr integ i(va) from={T_RISE:g} to={t_fall:g}",
        f"  meas tran qf integ i(va) from={t_fall:g} to={T_STOP:g}",
        "  echo \"$cl $&tr $&tf $&slr $&slf $&qr $&qf\" >> result.txt",
        "  destroy all",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def committed():
    return {f"{cell}_{corner}": (cell, corner)
            for cell in (*DRAWN, *KIT) for corner in CORNERS}


def run_decks(jobs):
    def one(job):
        path, folder = job
        try:
            spice.run(path, folder)
        except spice.SpiceError as error:
            say(f"  failed {path.name}: {error}")
            return False
        if not (folder / "result.txt").exists():
            say(f"  failed {path.name}: no result.txt in {folder}")
            return False
        say(f"  done {path.name}")
        return True

    say(f"Running {len(jobs)} ngspice decks, {JOBS} at a time, in {BUILD}")
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(one, jobs))


def read(folder, vdd):
    rows = []
    for line in (folder / "result.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        value = dict(zip(COLUMNS, (float(field) for field in line.split())))

        # Turn the source charge over each input edge into an input capacitance
        rows.append({
            "load": round(value["load"] * 1e15, 3),
            "tr": value["tr"] * 1e12,
            "tf": value["tf"] * 1e12,
            "slr": value["slr"] * 1e12,
            "slf": value["slf"] * 1e12,
            "cin_r": -value["qr"] / vdd * 1e15,
            "cin_f": value["qf"] / vdd * 1e15,
        })
    return rows


def ratio(row):
    return max(row["tr"], row["tf"]) / min(row["tr"], row["tf"])


def cmd_write():
    for name, (cell, corner) in committed().items():
        (DECKS / f"{name}.sp").write_text(deck(cell, corner, LOADS))
    say(f"Wrote {len(committed())} decks in {DECKS}")


def cmd_run():
    names = committed()
    run_decks([(DECKS / f"{name}.sp", BUILD / name) for name in names])

    # Print every point
    say("\n| deck | corner | load fF | rise ps | fall ps | ratio | mean ps | "
        "X slew r/f ps | Cin(A) r/f fF | area um2 | ps/um2 |")
    say("|---|---|---|---|---|---|---|---|---|---|---|")
    results = {}
    for name, (cell, corner) in names.items():
        cell_area = area(cell)
        for row in read(BUILD / name, CORNERS[corner][1]):
            mean = 0.5 * (row["tr"] + row["tf"])
            results[cell, corner, row["load"]] = (row, mean / cell_area)
            say(f"| decks/{name}.sp | {corner} | {row['load']:g} | {row['tr']:.1f} | {row['tf']:.1f} | "
                f"{ratio(row):.3f} | {mean:.1f} | {row['slr']:.0f}/{row['slf']:.0f} | "
                f"{row['cin_r']:.2f}/{row['cin_f']:.2f} | {cell_area:.2f} | {mean / cell_area:.2f} |")

    # Summarize the ratio and the delay per area
    say("")
    for cell in (*DRAWN, *KIT):
        points = [(key, row) for key, (row, _) in results.items() if key[0] == cell]
        key, row = max(points, key=lambda point: ratio(point[1]))
        above = [f"{corner}/{load:g} fF" for (_, corner, load), row in points if ratio(row) > 1.15]
        say(f"{cell}: worst ratio {ratio(row):.3f} at {key[1]}/{key[2]:g} fF, "
            f"above 1.15 at {', '.join(above) or 'no point'}")
    for cell in DRAWN:
        for corner in CORNERS:
            own = results[cell, corner, 10.0][1]
            reference = results[REFERENCE, corner, 10.0][1]
            say(f"{cell} against {REFERENCE}, {corner}/10 fF: "
                f"{own:.2f} / {reference:.2f} ps/um2 = {own / reference:.2f}")


def grid():
    points = []

    # Sweep both tgdly4_1 inverters with minimum TGs and one wider TG PMOS
    for wn0, wp0, wn1, wp1, wpt in itertools.product(
            (0.15, 0.3, 0.5, 0.73), (0.15, 0.3, 0.5, 0.74, 0.97),
            (0.3, 0.5, 0.73), (0.5, 0.74, 0.97), (0.15, 0.3)):
        points.append(("thadl_tgdly4_1", dict(wn0=wn0, wp0=wp0, wnt=0.15, wpt=wpt, lt=0.13,
                                               wn1=wn1, wp1=wp1)))

    # Sweep hold_1 over the TG length
    for lt, wpt, wn0, wp0, wn1, wp1 in itertools.product(
            (0.3, 0.5, 0.7, 1.0), (0.15, 0.3, 0.5),
            (0.15, 0.3, 0.5), (0.3, 0.5, 0.97), (0.3, 0.73), (0.5, 0.97)):
        points.append(("thadl_hold_1", dict(wn0=wn0, wp0=wp0, wnt=0.15, wpt=wpt, lt=lt,
                                             wn1=wn1, wp1=wp1)))
    return points


def grid_near_best():
    points = []
    for wp0, wn1, wp1 in itertools.product((0.5, 0.74, 0.97), (0.5, 0.73), (0.5, 0.74)):
        points.append(("thadl_tgdly4_1", dict(wn0=0.15, wp0=wp0, wnt=0.15, wpt=0.15, lt=0.13,
                                               wn1=wn1, wp1=wp1)))
    for lt, wpt, wp0, wn1, wp1 in itertools.product(
            (0.7, 1.0), (0.5, 0.7, 0.97), (0.3, 0.5), (0.5, 0.73), (0.74, 0.97)):
        points.append(("thadl_hold_1", dict(wn0=0.15, wp0=wp0, wnt=0.15, wpt=wpt, lt=lt,
                                             wn1=wn1, wp1=wp1)))
    return points


def grid_tg_pmos():
    points = []
    for wpt, wn0, wp0, (wn1, wp1) in itertools.product(
            (0.2, 0.25, 0.3), (0.15, 0.3), (0.5, 0.74), ((0.5, 0.5), (0.5, 0.74), (0.73, 0.97))):
        points.append(("thadl_tgdly4_1", dict(wn0=wn0, wp0=wp0, wnt=0.15, wpt=wpt, lt=0.13,
                                               wn1=wn1, wp1=wp1)))
    for wpt, wp0 in itertools.product((0.35, 0.4, 0.5), (0.5, 0.74)):
        points.append(("thadl_tgdly4_1", dict(wn0=0.15, wp0=wp0, wnt=0.15, wpt=wpt, lt=0.13,
                                               wn1=0.73, wp1=0.97)))
    return points


def cmd_sweep(tag="sweep", points=None, corners=("tt",), loads=(10e-15,)):
    folder = BUILD / tag
    folder.mkdir(parents=True, exist_ok=True)
    points = grid() if points is None else points
    say(f"Sweep {tag}: {len(points)} points, corners {' '.join(corners)}")

    # Write one deck per point and corner
    jobs = []
    for number, (cell, sizes) in enumerate(points):
        for corner in corners:
            name = f"s{number:04d}_{corner}"
            path = folder / f"{name}.sp"
            path.write_text(deck(cell, corner, loads, sizes, os.path.relpath(CELLS, folder)))
            jobs.append((path, folder / name))
    run_decks(jobs)

    # Collect the results, with areas scaled from the drawn cells
    table = BUILD / f"{tag}.csv"
    with open(table, "w") as out:
        out.write("deck,cell,corner,load_fF," + ",".join(SIZES) +
                  ",tr,tf,ratio,mean,slr,slf,cin,area_est,ps_per_um2\n")
        for number, (cell, sizes) in enumerate(points):
            cell_area = estimated_area(cell, sizes["lt"])
            for corner in corners:
                name = f"s{number:04d}_{corner}"
                if not (folder / name / "result.txt").exists():
                    continue
                for row in read(folder / name, CORNERS[corner][1]):
                    mean = 0.5 * (row["tr"] + row["tf"])
                    out.write(f"{name},{cell},{corner},{row['load']:g},"
                              + ",".join(f"{sizes[key]:g}" for key in SIZES)
                              + f",{row['tr']:.2f},{row['tf']:.2f},{ratio(row):.4f},{mean:.2f},"
                              f"{row['slr']:.1f},{row['slf']:.1f},{0.5 * (row['cin_r'] + row['cin_f']):.3f},"
                              f"{cell_area:.2f},{mean / cell_area:.3f}\n")
    say(f"Wrote {table}")


def cmd_refine():
    cmd_sweep("refine", grid_near_best(), ("tt", "ss"), LOADS)
    cmd_sweep("tgpmos", grid_tg_pmos(), ("tt", "ss"), LOADS)


def cmd_length():
    # Run the hold_1 widths at L = 1.0 um, the length given up for 0.7 um
    sizes = dict(wn0=0.15, wp0=0.3, wnt=0.15, wpt=0.5, lt=1.0, wn1=0.5, wp1=0.97)
    cmd_sweep("length", [("thadl_hold_1", sizes)], ("tt", "ss"), LOADS)


COMMANDS = {"write": cmd_write, "run": cmd_run, "sweep": cmd_sweep, "refine": cmd_refine,
            "length": cmd_length}

if __name__ == "__main__":
    command = sys.argv[1] if len(sys.argv) > 1 else "run"
    if command not in COMMANDS:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(COMMANDS)}")
    try:
        COMMANDS[command]()
    except spice.SpiceError as error:
        sys.exit(str(error))

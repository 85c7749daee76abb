#!/usr/bin/env python3
# THADL sizing study

import argparse
import csv
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from thadl import spice  # noqa: E402
from thadl.bench.delay_cells import (COPY, EDGES, RISE_FALL_LOAD, SLEW_LOADS,  # noqa: E402
                                      BenchError, area_ratio, rise_fall, slew_ratio)
from thadl.bench_cells import BENCH_SETTLE_NS  # noqa: E402
from thadl.build import lay_out, solve_limit  # noqa: E402
from thadl.circuits import MIN_L_NM, MIN_W_NM, CircuitError, length_nm, load  # noqa: E402
from thadl.layout.draw import write_gds  # noqa: E402
from thadl.layout.recheck import recheck  # noqa: E402
from thadl.layout.row import LayoutError, Row  # noqa: E402
from thadl.stage import stage  # noqa: E402
from thadl.views import cdl, write_view  # noqa: E402
from thadl.views.lef import LefError, size  # noqa: E402

GENERATOR = "study/sizing/sizing.py"
BUILD = ROOT / "build" / "study" / "sizing"
LIMITS = ROOT / "signoff" / "thadl.limits.toml"
KIT_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
KIT_SPICE = Path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
JOBS = 2

REFERENCE = "sg13g2_dlygate4sd3_1"
KIT_CELLS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")

# bench of the delay_cells rows: the ramp, step and loads of benches/delay_cells.sp, and the longest
# windows that the bench gives any cell, for every variant
RAMP = 96.6e-12 / 0.6
T_RISE = 100e-12
T_FALL = T_RISE + RAMP + max(rise for rise, _ in BENCH_SETTLE_NS.values()) * 1e-9
T_STOP = T_FALL + RAMP + max(fall for _, fall in BENCH_SETTLE_NS.values()) * 1e-9
STEP = 2e-12
LOADS = {COPY: None, "c23p4f": 23.4e-15, "c300f": 300e-15}
SETTLED = 0.01

# study grids
TGDLY4_GRID = {"wp0": (0.3, 0.5, 0.8), "wpt": (0.15, 0.3, 0.4, 0.6)}
HOLD_GRID = {"lt": (0.7, 0.8, 0.9, 1.0), "middle": ((0.3, 0.6), (0.4, 0.75), (0.6, 1.0))}
HOLD_LENGTHS = (0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0)


class StudyError(Exception):
    pass


def say(text=""):
    print(text, flush=True)


# specification

def corners(path=LIMITS):
    """Corners of the sign-off, by name: (process, vdd, temp)."""
    found = {}
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        extra = set(entry) - {"name", "process", "vdd", "temp"}
        if extra:
            raise StudyError(f"{path}: corner {entry.get('name')} sets {sorted(extra)}, "
                             f"which this study does not apply")
        found[entry["name"]] = (entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not found:
        raise StudyError(f"{path}: no [[corner]] entries")
    return found


def delay_rows(path=LIMITS):
    """Rows of the delay_cells bench: {(cell, figure): (row name, min, max)}."""
    rows = {}
    for entry in tomllib.loads(path.read_text()).get("spec", []):
        bench, _, name = entry["figure"].partition(".")
        if bench != "delay_cells":
            continue
        for figure in ("area_ratio", "slew_ratio", "rise_fall"):
            if name.endswith("_" + figure):
                cell = "thadl_" + name[: -len(figure) - 1]
                rows[cell, figure] = (entry["name"], entry.get("min"), entry.get("max"))
                break
        else:
            raise StudyError(f"{path}: row {entry['name']} has a figure this study does not know")
    if not rows:
        raise StudyError(f"{path}: no delay_cells rows")
    return rows


# figures of the delay_cells rows, by the sign-off bench's own functions

def figures(result, area, reference, reference_area):
    def pair(values, load, kind):
        return tuple(values[load, edge, kind] for edge in EDGES)

    return {
        "area_ratio": area_ratio(pair(result, COPY, "delay"), area,
                                 pair(reference, COPY, "delay"), reference_area),
        "slew_ratio": slew_ratio({load: pair(result, load, "slew") for load in SLEW_LOADS},
                                 {load: pair(reference, load, "slew") for load in SLEW_LOADS}),
        "rise_fall": rise_fall(*pair(result, RISE_FALL_LOAD, "delay")),
    }


def misses(cell, found, rows):
    failed = []
    for (row_cell, figure), (name, low, high) in rows.items():
        if row_cell != cell:
            continue
        value = found[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            failed.append(name)
    return failed


# variants of the cells

@dataclass
class Variant:
    name: str
    base: str
    sizes: dict          # study parameters, for the tables
    circuit: object      # None for a kit cell


def resized(circuit, name, overrides):
    """A copy of circuit under a new cell name, with {device: {"w" or "l": um}} applied."""
    known = {device.name for device in circuit.devices}
    unknown = set(overrides) - known
    if unknown:
        raise CircuitError(f"{circuit.cell} has no device {sorted(unknown)}")

    def size(device, key, value):
        return length_nm(name, f"{device.name} {key}", value, MIN_W_NM if key == "w" else MIN_L_NM)

    def apply(device):
        changes = {key: size(device, key, value) for key, value in overrides.get(device.name, {}).items()}
        return replace(device, **changes)

    columns = [replace(column, nmos=apply(column.nmos), pmos=apply(column.pmos))
               for column in circuit.columns]
    return replace(circuit, cell=name, columns=columns)


def label(value):
    return f"{value:.2f}".replace(".", "p")


def columns_by_name(circuit):
    return {column.name: column for column in circuit.columns}


def tgdly4_sizes(circuit):
    columns = columns_by_name(circuit)
    return {"wp0": columns["input"].pmos.w / 1000, "wpt": columns["tg1"].pmos.w / 1000}


def hold_sizes(circuit):
    columns = columns_by_name(circuit)
    middle = columns["middle"]
    return {"lt": columns["tg1"].nmos.l / 1000,
            "middle": f"{middle.nmos.w / 1000:g}/{middle.pmos.w / 1000:g}"}


SIZES = {"thadl_tgdly4_1": tgdly4_sizes, "thadl_hold_1": hold_sizes}


def variant(cell, name, overrides):
    circuit = resized(load(cell), name, overrides)
    return Variant(name, cell, SIZES[cell](circuit), circuit)


def tgdly4_variant(wp0=None, wpt=None, name=None):
    overrides = {}
    for column in load("thadl_tgdly4_1").columns:
        if column.name == "input" and wp0 is not None:
            overrides[column.pmos.name] = {"w": wp0}
        elif column.name.startswith("tg") and wpt is not None:
            overrides[column.pmos.name] = {"w": wpt}
    return variant("thadl_tgdly4_1", name or f"thadl_tgdly4_1_wp0_{label(wp0)}_wpt_{label(wpt)}",
                   overrides)


def hold_variant(lt, middle=None, name=None):
    overrides = {}
    for column in load("thadl_hold_1").columns:
        if column.name.startswith("tg"):
            overrides[column.nmos.name] = {"l": lt}
            overrides[column.pmos.name] = {"l": lt}
        elif column.name == "middle" and middle:
            overrides[column.nmos.name] = {"w": middle[0]}
            overrides[column.pmos.name] = {"w": middle[1]}
    if name is None:
        name = f"thadl_hold_1_lt_{label(lt)}_mid_{label(middle[0])}"
    return variant("thadl_hold_1", name, overrides)


def kit_variant(cell):
    return Variant(cell, cell, {}, None)


# areas and drawings

def drawn(variant, row):
    return lay_out(variant.circuit, row, solve_limit(variant.base))[2]


def drawn_area(drawing):
    return drawing.width * drawing.height / 1e6


def kit_areas(kit):
    text = (kit / KIT_LEF).read_text()
    areas = {}
    for cell in KIT_CELLS:
        width, height = size(text, cell, str(kit / KIT_LEF))
        areas[cell] = width * height
    return areas


# netlists and decks

def schematic_netlist(circuit):
    """The CDL view as ngspice reads it: the kit's devices are subcircuits, so M becomes XM."""
    text = cdl.render(circuit, GENERATOR)
    return re.sub(r"^M", "XM", text, flags=re.M)


def port_order(netlist_text, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text, re.I | re.M)
    if not found:
        raise StudyError(f"no .subckt {cell} in its netlist")
    return found[1].split()


def deck(cell, ports, corner, setting, include):
    process, vdd, temp = setting
    nets = {"VDD": "vdd", "VSS": "0"}
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd

    def instance(name, a, x):
        pins = dict(nets, A=a, X=x)
        return f"X{name} {' '.join(pins[port] for port in ports)} {cell}"

    lines = [f"THADL sizing study: {cell} at {corner}",
             f"* generated by {GENERATOR}",
             f".lib cornerMOSlv.lib mos_{process}",
             f".include {include}",
             f".temp {temp:g}",
             "",
             f"Vdd vdd 0 {vdd:g}",
             f"Va a 0 pwl(0 0 {T_RISE:g} 0 {T_RISE + RAMP:g} {vdd:g} {T_FALL:g} {vdd:g} "
             f"{T_FALL + RAMP:g} 0)"]
    for load, capacitance in LOADS.items():
        lines.append(instance(load, "a", f"x_{load}"))
        if capacitance is None:
            lines.append(instance(f"{load}_load", f"x_{load}", f"open_{load}"))
        else:
            lines.append(f"C{load} x_{load} 0 {capacitance:g}")

    # end on the step grid of the last point of A's drive
    stop = spice.stop_time(float(f"{T_FALL + RAMP:g}"), T_STOP, STEP)
    lines += ["", ".control", "set num_threads=1", f"tran {STEP:g} {stop:.6e}"]
    for load in LOADS:
        node = f"v(x_{load})"
        for edge in EDGES:
            lines.append(f"meas tran {load}_{edge}_delay trig v(a) val={half:g} {edge}=1 "
                         f"targ {node} val={half:g} {edge}=1")
        lines.append(f"meas tran {load}_rise_slew trig {node} val={low:g} rise=1 "
                     f"targ {node} val={high:g} rise=1")
        lines.append(f"meas tran {load}_fall_slew trig {node} val={high:g} fall=1 "
                     f"targ {node} val={low:g} fall=1")
        lines.append(f"meas tran {load}_at_fall find {node} at={T_FALL:g}")
        lines.append(f"meas tran {load}_at_end find {node} at={T_STOP:g}")
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\b", re.I | re.M)


def read_log(folder, vdd):
    """{(load, edge, "delay" or "slew"): ps}; a missing value or an unsettled X fails."""
    values = {name.lower(): float(number)
              for name, number in MEASURE.findall((folder / "ngspice.log").read_text())}
    result = {}
    for load in LOADS:
        for kind in ("delay", "slew"):
            for edge in EDGES:
                name = f"{load}_{edge}_{kind}"
                if name not in values:
                    raise StudyError(f"{folder}: measure {name} found nothing")
                if values[name] <= 0:
                    raise StudyError(f"{folder}: {name} is {values[name]:g}")
                result[load, edge, kind] = values[name] * 1e12
        for name, target in ((f"{load}_at_fall", vdd), (f"{load}_at_end", 0.0)):
            if name not in values:
                raise StudyError(f"{folder}: measure {name} found nothing")
            if abs(values[name] - target) > SETTLED * vdd:
                raise StudyError(f"{folder}: X with load {load} is at {values[name]:.3f} V "
                                 f"for {name}, not settled to {target:g} V")
    return result


@dataclass
class Job:
    variant: Variant
    corner: str
    deck: Path
    folder: Path
    files: dict


def run_jobs(jobs):
    say(f"running {len(jobs)} ngspice decks, {JOBS} at a time")
    count = len(jobs)
    done = []

    def one(job):
        start = time.monotonic()
        spice.run(job.deck, job.folder, job.files)
        done.append(job)
        say(f"  [{len(done):3d}/{count}] {job.variant.name} {job.corner}: "
            f"{time.monotonic() - start:.1f} s")
        return job

    # Cancel the decks not yet started once one fails, so that the error comes out at once
    with ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def jobs_for(variants, netlists, settings, folder):
    """One deck per variant and corner, each run in a folder of its own."""
    jobs = []
    for variant in variants:
        text, include = netlists[variant.name]
        ports = port_order(text if text else include.read_text(), variant.name)
        files = {"cell.sp": text} if text else {}
        for corner, setting in settings.items():
            name = f"{variant.name}_{corner}"
            path = folder / "decks" / f"{name}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(deck(variant.name, ports, corner, setting,
                                 "cell.sp" if text else include.name))
            jobs.append(Job(variant, corner, path, folder / "runs" / name, files))
    return jobs


# tables

SIZE_KEYS = ("wp0", "wpt", "lt", "middle")
RAW = [(load, edge, kind) for kind in ("delay", "slew") for load in LOADS for edge in EDGES]


def collect(jobs, areas, settings, rows):
    results = {(job.variant.name, job.corner): read_log(job.folder, settings[job.corner][1])
               for job in jobs}
    records = []
    for job in jobs:
        variant, corner = job.variant, job.corner
        result = results[variant.name, corner]
        reference = results[REFERENCE, corner]
        found = figures(result, areas[variant.name], reference, areas[REFERENCE])
        record = {"cell": variant.base, "variant": variant.name, "corner": corner}
        record.update({key: str(variant.sizes.get(key, "")) for key in SIZE_KEYS})
        record["area_um2"] = areas[variant.name]
        record.update({f"{load}_{edge}_{kind}_ps": result[load, edge, kind]
                       for load, edge, kind in RAW})
        record.update(found)
        failed = misses(variant.base, found, rows) if variant.circuit else []
        record["misses"] = " ".join(failed) if failed else ("none" if variant.circuit else "")
        records.append(record)
    return records


def write_csv(records, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(records[0]))
        writer.writeheader()
        for record in records:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in record.items()})
    say(f"wrote {path.relative_to(ROOT)}")


def print_table(records):
    header = ["variant", "corner", "area um2", "copy r/f ps", "23.4f r/f ps", "300f r/f ps",
              "slew 23.4f r/f ps", "slew 300f r/f ps", "area ratio", "slew ratio", "rise/fall",
              "misses"]
    say("| " + " | ".join(header) + " |")
    say("|" + "---|" * len(header))
    for record in records:
        def pair(load, kind):
            return f"{record[f'{load}_rise_{kind}_ps']:.0f} / {record[f'{load}_fall_{kind}_ps']:.0f}"

        cells = [record["variant"], record["corner"], f"{record['area_um2']:.2f}",
                 pair(COPY, "delay"), pair("c23p4f", "delay"), pair("c300f", "delay"),
                 pair("c23p4f", "slew"), pair("c300f", "slew"),
                 f"{record['area_ratio']:.3f}", f"{record['slew_ratio']:.3f}",
                 f"{record['rise_fall']:.3f}", record["misses"]]
        say("| " + " | ".join(cells) + " |")


# commands

def schematic(settings, rows):
    kit = spice.kit_root()
    variants = [tgdly4_variant(wp0, wpt) for wp0, wpt in product(*TGDLY4_GRID.values())]
    variants += [hold_variant(lt, middle) for lt, middle in product(*HOLD_GRID.values())]
    areas = kit_areas(kit)

    # Draw each variant for its area
    row = Row()
    for variant in variants:
        areas[variant.name] = drawn_area(drawn(variant, row))
        say(f"drew {variant.name}: {areas[variant.name]:.2f} um2")

    # Write the netlists from the circuit descriptions
    netlists = {variant.name: (schematic_netlist(variant.circuit), None) for variant in variants}
    kit_netlist = kit / KIT_SPICE
    references = [kit_variant(cell) for cell in KIT_CELLS]
    for reference in references:
        netlists[reference.name] = (None, kit_netlist)

    folder = BUILD / "schematic"
    jobs = run_jobs(jobs_for(references + variants, netlists, settings, folder))
    return collect(jobs, areas, settings, rows)


def extract(config, cells):
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells]
    for netlist in netlists:
        netlist.unlink(missing_ok=True)

    command = ["signoff", "extract", str(config.relative_to(ROOT)), *cells]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"{' '.join(command)} failed with exit code {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    for netlist in netlists:
        if not netlist.is_file():
            raise StudyError(f"{' '.join(command)} wrote no {netlist.relative_to(ROOT)}")


def sign_off_config(folder, cell):
    """A configuration of one drawn variant for signoff extract, beside its files."""
    where = folder.relative_to(ROOT)
    text = (f"# {cell}: generated by {GENERATOR} for signoff extract\n"
            f'include = "signoff/thadl.limits.toml"\n'
            f'name = "{cell}"\n\n'
            f"[library]\n"
            f'cells = ["{cell}"]\n'
            f'layout = "{where}/{{cell}}.gds"\n'
            f'schematic = "{where}/{{cell}}.cdl"\n')
    path = folder / f"{cell}.toml"
    path.write_text(text)
    return path


def extracted(settings, rows):
    kit = spice.kit_root()
    variants = [tgdly4_variant(name="thadl_tgdly4_1_drawn")]
    variants += [hold_variant(lt, name=f"thadl_hold_1_lt_{label(lt)}") for lt in HOLD_LENGTHS]
    areas = kit_areas(kit)
    netlists = {}

    # Draw, re-check and extract each variant in a folder of its own
    row = Row()
    for variant in variants:
        folder = BUILD / variant.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        drawing = drawn(variant, row)
        recheck(drawing, row.rules)
        write_gds(drawing, folder / f"{variant.name}.gds")
        write_view(folder, f"{variant.name}.cdl", cdl.render(variant.circuit, GENERATOR))
        extract(sign_off_config(folder, variant.name), [variant.name])
        netlist = folder / f"{variant.name}.spice"
        shutil.move(ROOT / "build" / "extracted" / f"{variant.name}.spice", netlist)
        areas[variant.name] = drawn_area(drawing)
        netlists[variant.name] = (netlist.read_text(), None)
        say(f"drew and extracted {variant.name}: {drawing.width / 1000:.2f} um wide, "
            f"{areas[variant.name]:.2f} um2")

    # Extract the kit cells with the first variant's configuration
    references = [kit_variant(cell) for cell in KIT_CELLS]
    extract(BUILD / variants[0].name / f"{variants[0].name}.toml", list(KIT_CELLS))
    for reference in references:
        folder = BUILD / reference.name
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / f"{reference.name}.spice"
        shutil.copy(ROOT / "build" / "extracted" / f"{reference.name}.spice", netlist)
        netlists[reference.name] = (netlist.read_text(), None)
    say(f"extracted {' '.join(KIT_CELLS)}")

    jobs = run_jobs(jobs_for(references + variants, netlists, settings, BUILD / "extracted"))
    return collect(jobs, areas, settings, rows)


COMMANDS = {"schematic": schematic, "extracted": extracted}


def main(argv=None):
    parser = argparse.ArgumentParser(description="THADL sizing study")
    parser.add_argument("command", choices=COMMANDS)
    args = parser.parse_args(argv)
    try:
        settings = corners()
        rows = delay_rows()
        with stage(f"sizing study {args.command}"):
            records = COMMANDS[args.command](settings, rows)
            write_csv(records, BUILD / f"{args.command}.csv")
            print_table(records)
    except (StudyError, BenchError, LefError, spice.SpiceError, CircuitError, LayoutError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Hold repair runs"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from thadl.stage import stage

ROOT = Path(__file__).resolve().parents[2]
SCRIPTS = ROOT / "block" / "hold_repair"
RUNS = SCRIPTS / "runs.toml"
RUNS_FOLDER = ROOT / "build" / "hold_repair"
COMMAND = "python3 -m thadl.block.hold_repair"
CORNER = "typ_1p20V_25C"
TOP = "hold_path"

KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LEFS = ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef")
KIT_LIBERTY = f"lib/sg13g2_stdcell_{CORNER}.lib"
THADL_LEFS = ROOT / "cells" / "lef"
THADL_LIBERTY = ROOT / "cells" / "lib" / f"thadl_{CORNER}.lib"
PLATFORM = "platforms/ihp-sg13g2"
PLATFORM_FILES = ("make_tracks.tcl", "setRC.tcl")
LIBRARIES = ("kit", "thadl")
KIT_BUFFER = "kit"

SLACKS = ("hold_slack_before_ns", "setup_slack_before_ns", "hold_slack_after_ns", "setup_slack_after_ns")
NUMBER = re.compile(r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
REPAIR_OPTION = re.compile(r"^\s*lappend\s+repair_options\b")

# OpenSTA gives 1e30 s as the slack of an endpoint that no path reaches
NO_PATH_NS = 1e6


class HoldRepairError(Exception):
    pass


@dataclass(frozen=True)
class TimedPath:
    name: str
    skew_ns: float
    hold_slack_ns: tuple
    setup_slack_ns: tuple


@dataclass(frozen=True)
class Run:
    name: str
    path: str
    libraries: tuple
    settings: str
    hold_buffer: str
    closes: bool
    smaller_than: str = None


@dataclass
class Config:
    period_ns: float
    dont_use: list
    kit_delay_cells: list
    paths: dict
    runs: list


@dataclass
class Report:
    repair: str
    hold_buffer: str
    slacks: dict
    inserted: list = field(default_factory=list)   # (instance, cell, area in um2)
    changed: list = field(default_factory=list)    # (instance, old cell, new cell)
    removed: list = field(default_factory=list)    # (instance, cell)

    @property
    def area_um2(self):
        return sum(area for _, _, area in self.inserted)


def say(text):
    print(text, flush=True)


# run list

def number_of(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HoldRepairError(f"{what} is {value!r}, not a number")
    return float(value)


def window_of(value, what):
    if not isinstance(value, list) or len(value) != 2:
        raise HoldRepairError(f"{what} is {value!r}, not a [low, high] window")
    low, high = (number_of(bound, what) for bound in value)
    if low >= high:
        raise HoldRepairError(f"{what} is {value!r}, whose low end is not below its high end")
    return low, high


def names_of(value, what):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        raise HoldRepairError(f"{what} is {value!r}, not a list of names")
    return list(value)


def load_runs(text, source="the run list"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise HoldRepairError(f"{source}: not valid TOML ({error})") from None

    # check the clock and the cell lists
    period = number_of(data.get("period_ns"), f"{source}: period_ns")
    if period <= 0:
        raise HoldRepairError(f"{source}: period_ns is {period:g}, not above zero")
    dont_use = names_of(data.get("dont_use"), f"{source}: dont_use")
    kit_cells = names_of(data.get("kit_delay_cells"), f"{source}: kit_delay_cells")

    # check each path
    paths = {}
    if not isinstance(data.get("path"), dict) or not data["path"]:
        raise HoldRepairError(f"{source} has no [path.NAME] table")
    for name, entry in data["path"].items():
        where = f"{source}: path.{name}"
        if not isinstance(entry, dict):
            raise HoldRepairError(f"{where} is not a table")
        skew = number_of(entry.get("skew_ns"), f"{where}.skew_ns")
        if skew < 0:
            raise HoldRepairError(f"{where}.skew_ns is {skew:g}, below zero")
        paths[name] = TimedPath(name, skew, window_of(entry.get("hold_slack_ns"), f"{where}.hold_slack_ns"),
                            window_of(entry.get("setup_slack_ns"), f"{where}.setup_slack_ns"))

    # check each run
    runs = []
    entries = data.get("run")
    if not isinstance(entries, list) or not entries:
        raise HoldRepairError(f"{source} has no [[run]] entry")
    for number, entry in enumerate(entries, start=1):
        name = entry.get("name")
        where = f"{source}: run {name or number}"
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise HoldRepairError(f"{where}: name is {name!r}, not a word")
        if entry.get("path") not in paths:
            raise HoldRepairError(f"{where}: path is {entry.get('path')!r}, not one of {sorted(paths)}")
        libraries = names_of(entry.get("libraries"), f"{where}: libraries")
        if "kit" not in libraries or not set(libraries) <= set(LIBRARIES):
            raise HoldRepairError(f"{where}: libraries are {libraries}; the kit and at most {LIBRARIES} are read")
        settings = entry.get("settings")
        if not isinstance(settings, str) or not (SCRIPTS / settings).is_file():
            raise HoldRepairError(f"{where}: settings {settings!r} is no file in {SCRIPTS}")
        if not isinstance(entry.get("hold_buffer"), str) or not entry["hold_buffer"]:
            raise HoldRepairError(f"{where}: hold_buffer is {entry.get('hold_buffer')!r}, not a cell name")
        if not isinstance(entry.get("closes"), bool):
            raise HoldRepairError(f"{where}: closes is {entry.get('closes')!r}, not true or false")
        runs.append(Run(name, entry["path"], tuple(libraries), settings, entry["hold_buffer"],
                        entry["closes"], entry.get("smaller_than")))

    # check the comparisons
    by_name = {run.name: run for run in runs}
    if len(by_name) != len(runs):
        raise HoldRepairError(f"{source}: two runs share a name")
    for run in runs:
        if run.smaller_than is None:
            continue
        other = by_name.get(run.smaller_than)
        if other is None or other is run or other.path != run.path:
            raise HoldRepairError(f"{source}: run {run.name} is compared with {run.smaller_than!r}, "
                                  f"which is no other run of path {run.path}")
    return Config(period, dont_use, kit_cells, paths, runs)


# inputs of one run

def netlist():
    return "\n".join([
        "// Hold repair path: written by thadl/block/hold_repair.py",
        f"module {TOP} (clk);",
        "  input clk;",
        "  wire high, launched, launched_n, captured, captured_n;",
        "  sg13g2_tiehi tie (.L_HI(high));",
        "  sg13g2_dfrbp_1 launch (.CLK(clk), .D(high), .RESET_B(high), .Q(launched), .Q_N(launched_n));",
        "  sg13g2_dfrbp_1 capture (.CLK(clk), .D(launched), .RESET_B(high), .Q(captured), .Q_N(captured_n));",
        "endmodule", ""])


def constraints(period_ns, skew_ns):
    return "\n".join([
        "# Hold repair path: written by thadl/block/hold_repair.py",
        f"create_clock -name clk -period {period_ns:g} [get_ports clk]",
        f"set_clock_latency {skew_ns:g} [get_pins capture/CLK]", ""])


def settings_commands(text):
    """The commands of a settings file, less the lines that add options to repair_timing."""
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#") and not REPAIR_OPTION.match(line)]


def tcl_list(items):
    return "{" + " ".join("{" + str(item) + "}" for item in items) + "}"


def inputs(run, environ, lef_folder=THADL_LEFS, liberty=THADL_LIBERTY):
    """The LEF and Liberty files of a run and the platform folder; every one must exist."""
    pdk_root, flow_home = environ.get("PDK_ROOT"), environ.get("FLOW_HOME")
    if not pdk_root:
        raise HoldRepairError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    if not flow_home:
        raise HoldRepairError("FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts")
    kit = Path(pdk_root) / KIT
    platform = Path(flow_home) / PLATFORM
    lefs = [kit / name for name in KIT_LEFS]
    liberties = [kit / KIT_LIBERTY]
    if "thadl" in run.libraries:
        thadl_lefs = sorted(Path(lef_folder).resolve().glob("*.lef"))
        if not thadl_lefs:
            raise HoldRepairError(f"run {run.name}: no thadl LEF in {lef_folder}")
        lefs += thadl_lefs
        liberties.append(Path(liberty).resolve())
    for path in [*lefs, *liberties, *(platform / name for name in PLATFORM_FILES)]:
        if not path.is_file():
            raise HoldRepairError(f"run {run.name}: no file {path}")
    return lefs, liberties, platform


def config_tcl(run, config, lefs, liberties, platform):
    return "\n".join([
        f"# Hold repair run {run.name}: written by thadl/block/hold_repair.py",
        f"set lefs {tcl_list(lefs)}",
        f"set liberties {tcl_list(liberties)}",
        "set netlist netlist.v",
        f"set top {TOP}",
        "set constraints constraints.sdc",
        f"set platform {{{platform}}}",
        f"set dont_use {tcl_list(config.dont_use)}",
        f"set settings {{{SCRIPTS / run.settings}}}",
        "set report report.txt", ""])


# report

def number_in(word, what):
    if not NUMBER.fullmatch(word):
        raise HoldRepairError(f"{what}: {word!r} is not a number")
    return float(word)


def read_report(text, source="the report"):
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "end":
        raise HoldRepairError(f"{source} does not end with 'end', so the run stopped before its last step")
    slacks, single = {}, {}
    report = Report(repair=None, hold_buffer=None, slacks=slacks)
    for number, line in enumerate(lines[:-1], start=1):
        where = f"{source} line {number}"
        if not line.split():
            raise HoldRepairError(f"{where} is empty")
        key, *words = line.split()
        if key in SLACKS or key in ("repair", "hold_buffer"):
            if key in single:
                raise HoldRepairError(f"{where}: {key} is given twice")
            single[key] = words
        if key in SLACKS:
            if len(words) != 1:
                raise HoldRepairError(f"{where}: {key} holds {len(words)} words, one number expected")
            slacks[key] = number_in(words[0], where)
        elif key == "repair":
            if not words or words[0] != "repair_timing":
                raise HoldRepairError(f"{where}: the repair is {' '.join(words)!r}, not a repair_timing command")
            report.repair = " ".join(words)
        elif key == "hold_buffer":
            if len(words) != 1:
                raise HoldRepairError(f"{where}: hold_buffer holds {len(words)} words, one cell expected")
            report.hold_buffer = words[0]
        elif key == "inserted" and len(words) == 3:
            area = number_in(words[2], where)
            if area <= 0:
                raise HoldRepairError(f"{where}: {words[0]} has an area of {words[2]} um2")
            report.inserted.append((words[0], words[1], area))
        elif key == "changed" and len(words) == 3:
            report.changed.append(tuple(words))
        elif key == "removed" and len(words) == 2:
            report.removed.append(tuple(words))
        else:
            raise HoldRepairError(f"{where} cannot be read: {line!r}")
    missing = [key for key in (*SLACKS, "repair", "hold_buffer") if key not in single]
    if missing:
        raise HoldRepairError(f"{source} has no {', '.join(missing)}")
    return report


# judging

def allowed_buffers(run, config):
    return config.kit_delay_cells if run.hold_buffer == KIT_BUFFER else [run.hold_buffer]


def judge(run, config, report):
    """What a run did against what it must show; an empty list passes."""
    faults = []
    path = config.paths[run.path]

    # check that every slack belongs to a timed path
    for name in SLACKS:
        if abs(report.slacks[name]) >= NO_PATH_NS:
            faults.append(f"{name} is {report.slacks[name]:g}, so no path is timed")

    # check the path before the repair
    for kind, (low, high) in (("hold", path.hold_slack_ns), ("setup", path.setup_slack_ns)):
        value = report.slacks[f"{kind}_slack_before_ns"]
        if not low <= value <= high:
            faults.append(f"{kind} slack before the repair is {value:.3f} ns, outside {low:g} to {high:g} ns")

    # check the hold buffer and what was inserted
    allowed = allowed_buffers(run, config)
    if report.hold_buffer not in allowed:
        faults.append(f"the hold buffer is {report.hold_buffer}, not {' or '.join(allowed)}")
    for instance, cell, _ in report.inserted:
        if cell != report.hold_buffer:
            faults.append(f"inserted {instance} ({cell}), which is not the hold buffer {report.hold_buffer}")
    for instance, old, new in report.changed:
        faults.append(f"swapped {instance} from {old} to {new}")
    for instance, cell in report.removed:
        faults.append(f"removed {instance} ({cell})")

    # check the path after the repair
    hold, setup = report.slacks["hold_slack_after_ns"], report.slacks["setup_slack_after_ns"]
    if run.closes:
        if not report.inserted:
            faults.append("inserted no cell")
        if hold < 0:
            faults.append(f"hold slack after the repair is {hold:.3f} ns, below zero")
        if setup < 0:
            faults.append(f"setup slack after the repair is {setup:.3f} ns, below zero")
    else:
        if report.inserted:
            faults.append(f"inserted {len(report.inserted)} cells where the violation must stay")
        if hold >= 0:
            faults.append(f"hold slack after the repair is {hold:.3f} ns, so the violation did not stay")
    return faults


def compare(run, reports):
    """A fault when a run spent no less area than the run it is compared with."""
    other = reports.get(run.smaller_than)
    mine = reports.get(run.name)
    if mine is None or other is None:
        return [f"no area to compare with {run.smaller_than}, because a run has no report"]
    if not mine.area_um2 < other.area_um2:
        return [f"inserted {mine.area_um2:.2f} um2, not less than the {other.area_um2:.2f} um2 "
                f"of {run.smaller_than}"]
    return []


# running

def openroad_version(environ=None):
    environ = os.environ if environ is None else environ
    executable = shutil.which("openroad", path=environ.get("PATH"))
    if executable is None:
        raise HoldRepairError("openroad is not on the PATH")
    finished = subprocess.run([executable, "-version"], capture_output=True, text=True, env=dict(environ))
    version = finished.stdout.strip()
    if finished.returncode != 0 or not re.fullmatch(r"\S+", version):
        raise HoldRepairError(f"openroad -version gave {finished.returncode} and {finished.stdout!r}")
    return version


def run_openroad(run, config, folder, environ=None, lef_folder=THADL_LEFS, liberty=THADL_LIBERTY):
    """Write the run's inputs into its folder, run OpenROAD there and read its report."""
    environ = os.environ if environ is None else environ
    executable = shutil.which("openroad", path=environ.get("PATH"))
    if executable is None:
        raise HoldRepairError("openroad is not on the PATH")
    lefs, liberties, platform = inputs(run, environ, lef_folder, liberty)

    # write the inputs
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "netlist.v").write_text(netlist())
    (folder / "constraints.sdc").write_text(constraints(config.period_ns, config.paths[run.path].skew_ns))
    (folder / "config.tcl").write_text(config_tcl(run, config, lefs, liberties, platform))

    # run OpenROAD on one thread
    log = folder / "openroad.log"
    with log.open("w") as stream:
        finished = subprocess.run([executable, "-no_init", "-no_splash", "-threads", "1", "-exit",
                                   str(SCRIPTS / "run.tcl")], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, env=dict(environ))
    if finished.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-3:]
        raise HoldRepairError(f"run {run.name}: openroad exited with {finished.returncode} in {folder} "
                              f"({' / '.join(line.strip() for line in tail)})")
    report = folder / "report.txt"
    if not report.is_file():
        raise HoldRepairError(f"run {run.name}: no report {report}")
    return read_report(report.read_text(), str(report))


# results

def ns(value):
    return f"{value:.3f}"


def table(config, reports, faults):
    header = ["run", "path", "libraries", "settings", "hold buffer", "inserted", "area (um2)",
              "hold slack (ns)", "setup slack (ns)", "result"]
    rows = []
    for run in config.runs:
        report = reports.get(run.name)
        result = "pass" if not faults[run.name] else "FAIL"
        if report is None:
            rows.append([run.name, run.path, "+".join(run.libraries), run.settings, "-", "-", "-", "-", "-", result])
            continue
        slacks = report.slacks
        rows.append([run.name, run.path, "+".join(run.libraries), run.settings, report.hold_buffer,
                     str(len(report.inserted)), f"{report.area_um2:.2f}",
                     f"{ns(slacks['hold_slack_before_ns'])} to {ns(slacks['hold_slack_after_ns'])}",
                     f"{ns(slacks['setup_slack_before_ns'])} to {ns(slacks['setup_slack_after_ns'])}", result])
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header, *rows]]


def results_text(config, reports, faults, version):
    lines = [f"# Hold repair runs at {CORNER}, written by {COMMAND} (thadl/block/hold_repair.py)", "",
             f"openroad = {json.dumps(version)}", f"corner = {json.dumps(CORNER)}"]
    for run in config.runs:
        report = reports.get(run.name)
        entry = {"path": run.path, "period_ns": config.period_ns, "skew_ns": config.paths[run.path].skew_ns,
                 "libraries": list(run.libraries), "settings_file": run.settings,
                 "settings": settings_commands((SCRIPTS / run.settings).read_text())}
        if report is not None:
            entry |= {"repair": report.repair, "hold_buffer": report.hold_buffer,
                      "inserted": len(report.inserted), "area_um2": round(float(report.area_um2), 4)}
            entry |= {name: report.slacks[name] for name in SLACKS}
        entry |= {"closes": run.closes}
        if run.smaller_than:
            entry["smaller_than"] = run.smaller_than
        entry |= {"passed": not faults[run.name], "faults": faults[run.name]}
        lines += ["", f"[{run.name}]"]
        lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place two flops, repair hold with OpenROAD and judge each run.")
    parser.add_argument("--runs", default=str(RUNS), help="the run list")
    parser.add_argument("--out", default=str(RUNS_FOLDER), help="folder of the run folders and results.toml")
    parser.add_argument("--lef", default=str(THADL_LEFS), help="folder of the library's LEF files")
    parser.add_argument("--lib", default=str(THADL_LIBERTY), help="the library's typical Liberty")
    args = parser.parse_args(argv)
    out = Path(args.out)
    reports, faults = {}, {}
    with stage("hold repair"):
        try:
            runs = Path(args.runs)
            if not runs.is_file():
                raise HoldRepairError(f"no run list {runs}")
            config = load_runs(runs.read_text(), str(runs))
            version = openroad_version()
        except HoldRepairError as error:
            print(f"hold repair: FAILED: {error}", file=sys.stderr)
            return 1

        # run and judge each
        for run in config.runs:
            say(f"hold repair: {run.name}: {run.path} path, {' and '.join(run.libraries)} Liberty, "
                f"{run.settings}")
            try:
                reports[run.name] = run_openroad(run, config, out / run.name, None, args.lef, args.lib)
                faults[run.name] = judge(run, config, reports[run.name])
            except HoldRepairError as error:
                faults[run.name] = [str(error)]
            for fault in faults[run.name]:
                say(f"hold repair: {run.name}: FAILED: {fault}")

        # compare the areas
        for run in config.runs:
            if run.smaller_than:
                found = compare(run, reports)
                faults[run.name] += found
                for fault in found:
                    say(f"hold repair: {run.name}: FAILED: {fault}")

        lines = table(config, reports, faults)
        say("")
        for line in lines:
            say(line)
        out.mkdir(parents=True, exist_ok=True)
        (out / "results.toml").write_text(results_text(config, reports, faults, version))
        say(f"hold repair: wrote {out / 'results.toml'}")
    failed = [name for name, found in faults.items() if found]
    if failed:
        print(f"hold repair: FAILED: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Hold repair runs"""

import argparse
import json
import math
import os
import re
import shutil
import signal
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

ORFS_PLATFORM = "ihp-sg13g2"
ORFS_HOOKS = {"PRE_CTS_TCL": "cts", "POST_CTS_TCL": "cts", "POST_GLOBAL_ROUTE_TCL": "grt"}
ORFS_LOGS = {"cts": "4_1_cts.log", "grt": "5_1_grt.log"}
ORFS_SET = ("DESIGN_CONFIG", "WORK_HOME", "NUM_CORES", "OPENROAD_EXE", "PRE_GLOBAL_ROUTE_TCL", *ORFS_HOOKS)
ORFS_TIMEOUT_S = 900
PROBE = "grt_probe.tcl"
PROBE_REPORT = "grt_probe.txt"
PLACE_FOLDER = "orfs_place"
LIBRARY_PREFIX = "thadl_"
REPAIR_LINE = re.compile(r"^repair_timing(\s|$)")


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


@dataclass(frozen=True)
class FlowRun:
    name: str
    hooks: tuple              # (variable, file of SCRIPTS)
    cts_inserts: str = None
    grt_chooses: str = None


@dataclass
class Flow:
    path: str
    die_area_um: tuple
    core_area_um: tuple
    place_density: float
    variables: tuple          # VARIABLE=value, for every make call
    runs: list


@dataclass
class Config:
    period_ns: float
    dont_use: list
    kit_delay_cells: list
    paths: dict
    runs: list
    flow: Flow = None


@dataclass
class FlowReport:
    cts_repair: str
    grt_repair: str
    pruning_disabled: bool    # at the start of the global route stage
    hold_buffer: str          # at the start of the global route stage
    instances: list           # (instance, cell) at the start of the global route stage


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
    flow = load_flow(data.get("orfs"), paths, {run.name for run in runs}, source)
    return Config(period, dont_use, kit_cells, paths, runs, flow)


def assignment(value, what):
    """NAME and value of a NAME=value word, NAME in capitals."""
    match = re.fullmatch(r"([A-Z][A-Z0-9_]*)=(\S+)", value) if isinstance(value, str) else None
    if match is None:
        raise HoldRepairError(f"{what} holds {value!r}, not VARIABLE=value")
    return match.groups()


def area_of(value, what):
    if not isinstance(value, list) or len(value) != 4:
        raise HoldRepairError(f"{what} is {value!r}, not [x1, y1, x2, y2]")
    x1, y1, x2, y2 = (number_of(corner, what) for corner in value)
    if not (0 <= x1 < x2 and 0 <= y1 < y2):
        raise HoldRepairError(f"{what} is {value!r}, not a rectangle from its lower left corner")
    return x1, y1, x2, y2


def load_flow(data, paths, names, source):
    where = f"{source}: orfs"
    if not isinstance(data, dict):
        raise HoldRepairError(f"{source} has no [orfs] table")
    if data.get("path") not in paths:
        raise HoldRepairError(f"{where}.path is {data.get('path')!r}, not one of {sorted(paths)}")
    die = area_of(data.get("die_area_um"), f"{where}.die_area_um")
    core = area_of(data.get("core_area_um"), f"{where}.core_area_um")
    if not (die[0] <= core[0] and die[1] <= core[1] and core[2] <= die[2] and core[3] <= die[3]):
        raise HoldRepairError(f"{where}: the core area {core} is not inside the die area {die}")
    density = number_of(data.get("place_density"), f"{where}.place_density")
    if not 0 < density <= 1:
        raise HoldRepairError(f"{where}.place_density is {density:g}, not above 0 and at most 1")

    # check the variables of every make call
    variables = data.get("variables")
    if not isinstance(variables, list):
        raise HoldRepairError(f"{where}.variables is {variables!r}, not a list")
    for value in variables:
        name, _ = assignment(value, f"{where}.variables")
        if name in ORFS_SET:
            raise HoldRepairError(f"{where}.variables sets {name}, which the runs set themselves")

    # check each run and its hooks
    runs = []
    entries = data.get("run")
    if not isinstance(entries, list) or not entries:
        raise HoldRepairError(f"{source} has no [[orfs.run]] entry")
    for number, entry in enumerate(entries, start=1):
        name = entry.get("name")
        what = f"{where} run {name or number}"
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise HoldRepairError(f"{what}: name is {name!r}, not a word")
        if name in names or name == PLACE_FOLDER:
            raise HoldRepairError(f"{what}: the name is taken by another run or folder")
        names = names | {name}
        hooks = entry.get("hooks")
        if not isinstance(hooks, list) or not hooks:
            raise HoldRepairError(f"{what}: hooks is {hooks!r}, not a list of hooks")
        found = [assignment(value, f"{what}: hooks") for value in hooks]
        for variable, file in found:
            if variable not in ORFS_HOOKS:
                raise HoldRepairError(f"{what}: {variable} is not one of the hooks {sorted(ORFS_HOOKS)}")
            if not (SCRIPTS / file).is_file():
                raise HoldRepairError(f"{what}: hook {file!r} is no file in {SCRIPTS}")
        if len({variable for variable, _ in found}) != len(found):
            raise HoldRepairError(f"{what}: a hook is given twice")
        for key in ("cts_inserts", "grt_chooses"):
            if key in entry and (not isinstance(entry[key], str) or not entry[key]):
                raise HoldRepairError(f"{what}: {key} is {entry[key]!r}, not a cell name")
        runs.append(FlowRun(name, tuple(found), entry.get("cts_inserts"), entry.get("grt_chooses")))
    return Flow(data["path"], die, core, density, tuple(variables), runs)


# inputs of one run

def netlist(output=False):
    """The path; ORFS removes logic that reaches no output, so its netlist has captured as port q."""
    ports, captured = ("clk, q", "q") if output else ("clk", "captured")
    return "\n".join([
        "// Hold repair path: written by thadl/block/hold_repair.py",
        f"module {TOP} ({ports});",
        "  input clk;",
        *(["  output q;"] if output else []),
        f"  wire high, launched, launched_n, {'' if output else 'captured, '}captured_n;",
        "  sg13g2_tiehi tie (.L_HI(high));",
        "  sg13g2_dfrbp_1 launch (.CLK(clk), .D(high), .RESET_B(high), .Q(launched), .Q_N(launched_n));",
        f"  sg13g2_dfrbp_1 capture (.CLK(clk), .D(launched), .RESET_B(high), .Q({captured}), .Q_N(captured_n));",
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

def buffers_of(name, config):
    return config.kit_delay_cells if name == KIT_BUFFER else [name]


def allowed_buffers(run, config):
    return buffers_of(run.hold_buffer, config)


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


# ORFS logs and probe

def repair_line(text, source):
    """The one repair_timing command that ORFS logged in a stage."""
    found = [line.strip() for line in text.splitlines() if REPAIR_LINE.match(line)]
    if len(found) != 1:
        raise HoldRepairError(f"{source} holds {len(found)} repair_timing commands, one expected")
    return found[0]


def check_sourced(text, path, source):
    if f"source {path}" not in (line.strip() for line in text.splitlines()):
        raise HoldRepairError(f"{source} does not show 'source {path}', so ORFS did not run that hook")


def read_probe(text, source="the probe report"):
    """Whether pruning is disabled, the hold buffer and the (instance, cell) pairs that grt_probe.tcl wrote."""
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "end":
        raise HoldRepairError(f"{source} does not end with 'end', so the probe stopped before its last step")
    pruning, hold_buffer, instances = None, None, []
    for number, line in enumerate(lines[:-1], start=1):
        where = f"{source} line {number}"
        if not line.split():
            raise HoldRepairError(f"{where} is empty")
        key, *words = line.split()
        if key == "disable_buffer_pruning":
            if pruning is not None:
                raise HoldRepairError(f"{where}: {key} is given twice")
            if words not in (["true"], ["false"]):
                raise HoldRepairError(f"{where}: {key} is {' '.join(words)!r}, not true or false")
            pruning = words[0] == "true"
        elif key == "hold_buffer":
            if hold_buffer is not None:
                raise HoldRepairError(f"{where}: {key} is given twice")
            if len(words) != 1:
                raise HoldRepairError(f"{where}: hold_buffer holds {len(words)} words, one cell expected")
            hold_buffer = words[0]
        elif key == "instance" and len(words) == 2:
            instances.append(tuple(words))
        else:
            raise HoldRepairError(f"{where} cannot be read: {line!r}")
    missing = [key for key, value in (("disable_buffer_pruning", pruning), ("hold_buffer", hold_buffer),
                                      ("instance", instances or None)) if value is None]
    if missing:
        raise HoldRepairError(f"{source} has no {', '.join(missing)}")
    return pruning, hold_buffer, instances


def flow_folders(folder):
    """The log and report folders of ORFS in a run folder."""
    work = Path(folder) / "work"
    return work / "logs" / ORFS_PLATFORM / TOP / "base", work / "reports" / ORFS_PLATFORM / TOP / "base"


def text_of(path, what):
    if not Path(path).is_file():
        raise HoldRepairError(f"{what}: no file {path}")
    return Path(path).read_text(errors="replace")


def read_flow(run, folder, hooks):
    """What the CTS and global route stages of one ORFS run logged and what the probe saw."""
    logs, reports = flow_folders(folder)
    texts = {stage: text_of(logs / name, f"run {run.name}") for stage, name in ORFS_LOGS.items()}

    # check that ORFS ran every hook in its stage
    for variable, path in hooks:
        stage = ORFS_HOOKS.get(variable, "grt")
        check_sourced(texts[stage], path, str(logs / ORFS_LOGS[stage]))

    probe = reports / PROBE_REPORT
    pruning, hold_buffer, instances = read_probe(text_of(probe, f"run {run.name}"), str(probe))
    return FlowReport(repair_line(texts["cts"], str(logs / ORFS_LOGS["cts"])),
                      repair_line(texts["grt"], str(logs / ORFS_LOGS["grt"])), pruning, hold_buffer, instances)


def hold_cells(report, config):
    """The cells in the global route stage's database that only the CTS repair can have inserted."""
    return sorted(cell for _, cell in report.instances
                  if cell in config.kit_delay_cells or cell.startswith(LIBRARY_PREFIX))


def judge_flow(run, config, report):
    """What an ORFS run did against what it must show; an empty list passes."""
    faults = []
    cells = hold_cells(report, config)
    if run.cts_inserts:
        allowed = buffers_of(run.cts_inserts, config)
        if not cells:
            faults.append("the CTS repair inserted no hold cell")
        faults += [f"the CTS repair inserted {cell}, not {' or '.join(allowed)}" for cell in cells
                   if cell not in allowed]
    if run.grt_chooses:
        allowed = buffers_of(run.grt_chooses, config)
        if report.hold_buffer not in allowed:
            faults.append(f"the hold buffer of the global route stage is {report.hold_buffer}, "
                          f"not {' or '.join(allowed)}")
    return faults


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


@dataclass
class FlowSetup:
    arguments: list           # the make command that every ORFS call shares
    place: Path               # run folder of the stages up to placement
    environ: dict


def flow_environment(environ, flow_home):
    """The environment less ORFS's own variables and the flags of a calling make, so every run is the same."""
    names = set(re.findall(r"^([A-Z][A-Z0-9_]*):", text_of(flow_home / "scripts" / "variables.yaml", "ORFS"),
                           re.MULTILINE))
    return {key: value for key, value in environ.items()
            if key not in names and key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def flow_config(config, folder, lefs, liberty):
    flow = config.flow
    return "\n".join([
        "# ORFS design of the hold repair path: written by thadl/block/hold_repair.py",
        f"export DESIGN_NAME = {TOP}",
        f"export PLATFORM = {ORFS_PLATFORM}",
        f"export SYNTH_NETLIST_FILES = {folder / 'netlist.v'}",
        f"export SDC_FILE = {folder / 'constraints.sdc'}",
        f"export ADDITIONAL_LEFS = {' '.join(str(lef) for lef in lefs)}",
        f"export ADDITIONAL_TYP_LIBS = {liberty}",
        f"export DIE_AREA = {' '.join(f'{value:g}' for value in flow.die_area_um)}",
        f"export CORE_AREA = {' '.join(f'{value:g}' for value in flow.core_area_um)}",
        f"export PLACE_DENSITY = {flow.place_density:g}", ""])


def run_make(arguments, folder, environ, what):
    """Run make with its log in the run folder; a failure or a time-out names the folder."""
    log = Path(folder) / "make.log"
    with log.open("w") as stream:
        process = subprocess.Popen(arguments, stdout=stream, stderr=subprocess.STDOUT, env=environ,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=ORFS_TIMEOUT_S)
        except BaseException as error:
            # stop make and the OpenROAD it started, all in the session of this make
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            if isinstance(error, subprocess.TimeoutExpired):
                raise HoldRepairError(f"{what}: make did not finish in {ORFS_TIMEOUT_S} s in {folder}") from None
            raise
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-3:]
        raise HoldRepairError(f"{what}: make exited with {code} in {folder} "
                              f"({' / '.join(line.strip() for line in tail)})")


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def place_flow(config, out, environ=None, lef_folder=THADL_LEFS, liberty=THADL_LIBERTY):
    """Run ORFS from the netlist up to placement, once for every ORFS run."""
    environ = os.environ if environ is None else environ
    flow_home = environ.get("FLOW_HOME")
    if not flow_home:
        raise HoldRepairError("FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts")
    flow_home = Path(flow_home)
    for path in (flow_home / "Makefile", flow_home / "platforms" / ORFS_PLATFORM / "config.mk"):
        if not path.is_file():
            raise HoldRepairError(f"ORFS: no file {path}")
    tools = {name: shutil.which(name, path=environ.get("PATH")) for name in ("make", "openroad")}
    for name, executable in tools.items():
        if executable is None:
            raise HoldRepairError(f"{name} is not on the PATH")
    lefs = sorted(Path(lef_folder).resolve().glob("*.lef"))
    if not lefs:
        raise HoldRepairError(f"ORFS: no thadl LEF in {lef_folder}")
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise HoldRepairError(f"ORFS: no file {liberty}")

    # write the inputs
    folder = (Path(out) / PLACE_FOLDER).resolve()
    fresh(folder)
    (folder / "netlist.v").write_text(netlist(output=True))
    (folder / "constraints.sdc").write_text(constraints(config.period_ns, config.paths[config.flow.path].skew_ns))
    (folder / "config.mk").write_text(flow_config(config, folder, lefs, liberty))

    # run ORFS on one thread
    arguments = [tools["make"], "-C", str(flow_home), f"DESIGN_CONFIG={folder / 'config.mk'}", "NUM_CORES=1",
                 f"OPENROAD_EXE={tools['openroad']}", *config.flow.variables]
    setup = FlowSetup(arguments, folder, flow_environment(environ, flow_home))
    run_make([*arguments, f"WORK_HOME={folder / 'work'}", "place"], folder, setup.environ, "ORFS placement")
    return setup


def run_flow(run, setup, out):
    """Copy the placed design into the run folder, run ORFS's CTS and global route there and read them."""
    folder = (Path(out) / run.name).resolve()
    fresh(folder)
    if not (setup.place / "work").is_dir():
        raise HoldRepairError(f"run {run.name}: no placed design in {setup.place / 'work'}")
    shutil.copytree(setup.place / "work", folder / "work", symlinks=True)

    # copy the hooks and the probe
    hooks = []
    for variable, file in (*run.hooks, ("PRE_GLOBAL_ROUTE_TCL", PROBE)):
        shutil.copy(SCRIPTS / file, folder / file)
        hooks.append((variable, folder / file))

    run_make([*setup.arguments, f"WORK_HOME={folder / 'work'}", *(f"{name}={path}" for name, path in hooks),
              "do-cts", "do-grt"], folder, setup.environ, f"run {run.name}")
    return read_flow(run, folder, hooks)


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


def flow_table(config, reports, faults):
    header = ["ORFS run", "hooks", "CTS inserted", "grt pruning", "grt hold buffer", "grt repair", "result"]
    rows = []
    for run in config.flow.runs:
        report = reports.get(run.name)
        result = "pass" if not faults[run.name] else "FAIL"
        hooks = "+".join(variable for variable, _ in run.hooks)
        if report is None:
            rows.append([run.name, hooks, "-", "-", "-", "-", result])
            continue
        rows.append([run.name, hooks, " ".join(hold_cells(report, config)) or "nothing",
                     "disabled" if report.pruning_disabled else "enabled", report.hold_buffer,
                     report.grt_repair.removeprefix("repair_timing "), result])
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header, *rows]]


def flow_text(config, reports, faults):
    flow = config.flow
    path = config.paths[flow.path]
    lines = ["", "[orfs]", f"path = {json.dumps(flow.path)}", f"period_ns = {json.dumps(config.period_ns)}",
             f"skew_ns = {json.dumps(path.skew_ns)}", f"variables = {json.dumps(list(flow.variables))}"]
    for run in flow.runs:
        report = reports.get(run.name)
        entry = {"hooks": [variable for variable, _ in run.hooks]}
        entry |= {variable: settings_commands((SCRIPTS / file).read_text()) for variable, file in run.hooks}
        if report is not None:
            entry |= {"cts_repair": report.cts_repair, "hold_cells_after_cts": hold_cells(report, config),
                      "grt_disable_buffer_pruning": report.pruning_disabled, "grt_hold_buffer": report.hold_buffer,
                      "grt_repair": report.grt_repair}
        entry |= {key: value for key, value in (("cts_inserts", run.cts_inserts),
                                                 ("grt_chooses", run.grt_chooses)) if value}
        entry |= {"passed": not faults[run.name], "faults": faults[run.name]}
        lines += ["", f"[orfs.{run.name}]"]
        lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    return lines


def results_text(config, reports, faults, version, flow_reports=None):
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
    if config.flow is not None:
        lines += flow_text(config, flow_reports or {}, faults)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place two flops, repair hold with OpenROAD and with ORFS's stages, "
                                                 "and judge each run.")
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

        # run ORFS up to placement once, then CTS and global route for each ORFS run
        flow_reports = {}
        say(f"hold repair: ORFS up to placement, {config.flow.path} path, {' '.join(config.flow.variables)}")
        try:
            setup = place_flow(config, out, None, args.lef, args.lib)
        except HoldRepairError as error:
            setup = None
            say(f"hold repair: ORFS placement: FAILED: {error}")
            for run in config.flow.runs:
                faults[run.name] = [f"no placed design: {error}"]
        for run in config.flow.runs if setup else []:
            say(f"hold repair: {run.name}: ORFS CTS and global route, "
                f"{' '.join(f'{variable}={file}' for variable, file in run.hooks)}")
            try:
                flow_reports[run.name] = run_flow(run, setup, out)
                faults[run.name] = judge_flow(run, config, flow_reports[run.name])
            except HoldRepairError as error:
                faults[run.name] = [str(error)]
            for fault in faults[run.name]:
                say(f"hold repair: {run.name}: FAILED: {fault}")

        say("")
        for line in [*table(config, reports, faults), "", *flow_table(config, flow_reports, faults)]:
            say(line)
        out.mkdir(parents=True, exist_ok=True)
        (out / "results.toml").write_text(results_text(config, reports, faults, version, flow_reports))
        say(f"hold repair: wrote {out / 'results.toml'}")
    failed = [name for name, found in faults.items() if found]
    if failed:
        print(f"hold repair: FAILED: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

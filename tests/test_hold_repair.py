"""Hold repair runs: run list, report, judgement and comparison"""

import os
import re
import stat
from dataclasses import replace
from pathlib import Path

import pytest

from thadl.block import hold_repair
from thadl.block.hold_repair import HoldRepairError

ROOT = Path(__file__).resolve().parent.parent
RUN_LIST = (ROOT / "block" / "hold_repair" / "runs.toml").read_text()
CONFIG = hold_repair.load_runs(RUN_LIST)
RUNS = {run.name: run for run in CONFIG.runs}

# what each committed run printed, by name
PASSING = {
    "short_as_shipped": dict(buffer="sg13g2_dlygate4sd3_1", count=1, before=(-0.1015, 1.3013), after=(0.2685, 0.9418)),
    "long_hold_cells": dict(buffer="thadl_hold_1", count=1, before=(-1.2015, 2.4013), after=(0.6026, 0.6012)),
    "long_kit_only": dict(buffer="sg13g2_dlygate4sd3_1", count=4, before=(-1.2015, 2.4013), after=(0.2635, 0.9224)),
    "short_hold_cells": dict(buffer="thadl_hold_1", count=0, before=(-0.1015, 1.3013), after=(-0.1015, 1.3013)),
}
AREAS = {"sg13g2_dlygate4sd1_1": 14.5152, "sg13g2_dlygate4sd2_1": 14.5152, "sg13g2_dlygate4sd3_1": 16.3296,
         "thadl_hold_1": 39.9168, "thadl_tgdly4_1": 19.9584}


def report_text(name="long_hold_cells", drop=None, changes=None, extra=(), cells=None):
    """A report as run.tcl writes it; drop removes a key, changes replaces a line by key."""
    found = PASSING[name]
    buffer = found["buffer"]
    cells = [buffer] * found["count"] if cells is None else cells
    lines = [("hold_slack_before_ns", f"{found['before'][0]}"), ("setup_slack_before_ns", f"{found['before'][1]}"),
             ("repair", "repair_timing -match_cell_footprint -verbose"), ("hold_buffer", buffer)]
    lines += [("inserted", f"hold{number} {cell} {AREAS[cell]}") for number, cell in enumerate(cells, start=1)]
    lines += [*extra, ("hold_slack_after_ns", f"{found['after'][0]}"),
              ("setup_slack_after_ns", f"{found['after'][1]}"), ("end", None)]
    text = []
    for key, rest in lines:
        if key == drop:
            continue
        line = (changes or {}).get(key, key if rest is None else f"{key} {rest}")
        text.append(line)
    return "\n".join(text) + "\n"


def report(name="long_hold_cells", **changes):
    return hold_repair.read_report(report_text(name, **changes))


def faults(name, **changes):
    found = hold_repair.judge(RUNS[name], CONFIG, report(name, **changes))
    print(f"{name}: {found}")
    return found


# run list

def test_committed_run_list():
    assert CONFIG.period_ns == 1.3
    assert list(RUNS) == ["short_as_shipped", "long_hold_cells", "long_kit_only", "short_hold_cells"]
    assert RUNS["long_hold_cells"].smaller_than == "long_kit_only"
    assert CONFIG.paths["long"].hold_slack_ns == (-1.3, -1.1)


@pytest.mark.parametrize("old, new, message", [
    ("period_ns = 1.3", "period_ns = 0", "not above zero"),
    ("period_ns = 1.3", "", "period_ns is None"),
    ("hold_slack_ns = [-1.3, -1.1]", "hold_slack_ns = [-1.1, -1.3]", "low end is not below"),
    ("hold_slack_ns = [-1.3, -1.1]", "hold_slack_ns = [-1.3]", "not a .low, high. window"),
    ("skew_ns = 1.41", 'skew_ns = "1.41"', "not a number"),
    ("skew_ns = 1.41", "skew_ns = -0.01", "below zero"),
    ('libraries = ["kit"]', 'libraries = ["thadl"]', "the kit and at most"),
    ('libraries = ["kit"]', 'libraries = ["kit", "nokit"]', "the kit and at most"),
    ('settings = "hold_cells.tcl"', 'settings = "nothing.tcl"', "is no file"),
    ('smaller_than = "long_kit_only"', 'smaller_than = "short_as_shipped"', "no other run of path long"),
    ('smaller_than = "long_kit_only"', 'smaller_than = "long_hold_cells"', "no other run of path long"),
    ("closes = false", 'closes = "no"', "not true or false"),
    ('path = "long"', 'path = "longer"', "not one of"),
    ("[path.long]", "[path.long", "not valid TOML"),
])
def test_garbled_run_list_fails(old, new, message):
    assert old in RUN_LIST
    with pytest.raises(HoldRepairError, match=message):
        hold_repair.load_runs(RUN_LIST.replace(old, new, 1))


def test_two_runs_of_one_name_fail():
    with pytest.raises(HoldRepairError, match="share a name"):
        hold_repair.load_runs(RUN_LIST.replace('name = "long_kit_only"', 'name = "long_hold_cells"'))


def test_settings_commands_leave_out_comments_and_repair_options():
    text = (ROOT / "block" / "hold_repair" / "hold_cells.tcl").read_text()
    assert hold_repair.settings_commands(text) == ["set_opt_config -disable_buffer_pruning true"]
    assert hold_repair.settings_commands((ROOT / "block" / "hold_repair" / "as_shipped.tcl").read_text()) == []


def test_inputs_of_a_run():
    assert "set_clock_latency 1.41 [get_pins capture/CLK]" in hold_repair.constraints(1.3, 1.41)
    assert hold_repair.netlist().count("sg13g2_dfrbp_1 ") == 2


# report

def test_report_by_hand():
    found = report("long_kit_only")
    assert found.hold_buffer == "sg13g2_dlygate4sd3_1"
    assert found.repair == "repair_timing -match_cell_footprint -verbose"
    assert len(found.inserted) == 4
    assert found.area_um2 == pytest.approx(4 * 16.3296)
    assert found.slacks == {"hold_slack_before_ns": -1.2015, "setup_slack_before_ns": 2.4013,
                            "hold_slack_after_ns": 0.2635, "setup_slack_after_ns": 0.9224}


@pytest.mark.parametrize("key", [*hold_repair.SLACKS, "repair", "hold_buffer"])
def test_missing_line_fails(key):
    with pytest.raises(HoldRepairError, match=f"has no {key}"):
        report(drop=key)


@pytest.mark.parametrize("text", ["", "hold_slack_before_ns -1.2\n", report_text(drop="end")])
def test_report_that_stops_early_fails(text):
    with pytest.raises(HoldRepairError, match="does not end with 'end'"):
        hold_repair.read_report(text)


@pytest.mark.parametrize("line, message", [
    ("hold_slack_after_ns 0.6O26", "not a number"),
    ("hold_slack_after_ns nan", "not a number"),
    ("hold_slack_after_ns inf", "not a number"),
    ("hold_slack_after_ns 0.6.2", "not a number"),
    ("hold_slack_after_ns", "holds 0 words"),
    ("hold_slack_after_ns 0.6 ns", "holds 2 words"),
    ("hold_buffer", "holds 0 words"),
    ("repair repair_design", "not a repair_timing command"),
])
def test_garbled_line_fails(line, message):
    key = line.split()[0]
    with pytest.raises(HoldRepairError, match=message):
        report(changes={key: line})


@pytest.mark.parametrize("extra, message", [
    (("inserted", "hold2 thadl_hold_1"), "cannot be read"),
    (("inserted", "hold2 thadl_hold_1 0"), "area of 0"),
    (("inserted", "hold2 thadl_hold_1 39.9x"), "not a number"),
    (("removed", "hold2"), "cannot be read"),
    (("moved", "hold2 1 2"), "cannot be read"),
    (("hold_buffer", "thadl_hold_1"), "given twice"),
    (("", None), "is empty"),
])
def test_garbled_cell_line_fails(extra, message):
    with pytest.raises(HoldRepairError, match=message):
        report(extra=[extra])


# judgement of each run

@pytest.mark.parametrize("name", list(PASSING))
def test_committed_figures_pass(name):
    assert faults(name) == []


@pytest.mark.parametrize("name, key, value, passes", [
    # hold slack before, window -0.15 to -0.05 on the short path
    ("short_as_shipped", "hold_slack_before_ns", -0.151, False),
    ("short_as_shipped", "hold_slack_before_ns", -0.15, True),
    ("short_as_shipped", "hold_slack_before_ns", -0.05, True),
    ("short_as_shipped", "hold_slack_before_ns", -0.049, False),
    ("short_hold_cells", "setup_slack_before_ns", 1.199, False),
    ("short_hold_cells", "setup_slack_before_ns", 1.401, False),
    # setup slack before, window 2.2 to 2.6 on the long path
    ("long_hold_cells", "setup_slack_before_ns", 2.199, False),
    ("long_hold_cells", "setup_slack_before_ns", 2.601, False),
    ("long_hold_cells", "hold_slack_before_ns", -1.301, False),
    ("long_hold_cells", "hold_slack_before_ns", -1.099, False),
    # a run that must close
    ("long_hold_cells", "hold_slack_after_ns", -0.001, False),
    ("long_hold_cells", "hold_slack_after_ns", 0.0, True),
    ("long_hold_cells", "setup_slack_after_ns", -0.001, False),
    ("long_hold_cells", "setup_slack_after_ns", 0.0, True),
    # a run whose violation must stay
    ("short_hold_cells", "hold_slack_after_ns", 0.0, False),
    ("short_hold_cells", "hold_slack_after_ns", -0.001, True),
    # a path that no longer exists
    ("long_kit_only", "hold_slack_after_ns", 1e30, False),
    ("long_kit_only", "hold_slack_after_ns", 1e6, False),
    ("long_kit_only", "hold_slack_after_ns", 9.99e5, True),
    ("long_kit_only", "setup_slack_before_ns", 1e30, False),
])
def test_slack_just_past_and_at_each_limit(name, key, value, passes):
    found = faults(name, changes={key: f"{key} {value}"})
    assert (found == []) == passes


@pytest.mark.parametrize("name, cells, message", [
    ("long_hold_cells", [], "inserted no cell"),
    ("short_hold_cells", ["thadl_hold_1"], "inserted 1 cells where the violation must stay"),
    ("long_hold_cells", ["thadl_hold_1", "thadl_tgdly4_1"], "not the hold buffer"),
])
def test_wrong_insertions_fail(name, cells, message):
    found = faults(name, cells=cells)
    assert any(message in fault for fault in found)


@pytest.mark.parametrize("name, buffer", [
    ("short_as_shipped", "thadl_hold_1"),          # the library as shipped must leave hold to the kit
    ("long_kit_only", "thadl_hold_1"),
    ("long_hold_cells", "sg13g2_dlygate4sd3_1"),   # the settings must make the repair take thadl_hold_1
    ("short_hold_cells", "thadl_tgdly4_1"),
])
def test_wrong_hold_buffer_fails(name, buffer):
    count = PASSING[name]["count"]
    found = faults(name, changes={"hold_buffer": f"hold_buffer {buffer}"}, cells=[buffer] * count)
    assert any(f"the hold buffer is {buffer}" in fault for fault in found)


@pytest.mark.parametrize("buffer", ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1"])
def test_any_kit_delay_cell_passes_as_the_kit_hold_buffer(buffer):
    assert faults("short_as_shipped", changes={"hold_buffer": f"hold_buffer {buffer}"}, cells=[buffer]) == []


@pytest.mark.parametrize("extra, message", [
    (("changed", "capture sg13g2_dfrbp_1 sg13g2_dfrbp_2"), "swapped capture"),
    (("removed", "tie sg13g2_tiehi"), "removed tie"),
])
def test_other_changes_fail(extra, message):
    found = faults("long_kit_only", extra=[extra])
    assert any(message in fault for fault in found)


# comparison of areas

@pytest.mark.parametrize("hold_cells, kit_only, passes", [
    (["thadl_hold_1"], ["sg13g2_dlygate4sd3_1"] * 4, True),
    (["thadl_hold_1"] * 2, ["sg13g2_dlygate4sd3_1"] * 4, False),
    (["thadl_hold_1"] * 2, ["sg13g2_dlygate4sd3_1"] * 5, True),
    (["sg13g2_dlygate4sd3_1"] * 4, ["thadl_hold_1"], False),
])
def test_area_comparison_in_both_orders(hold_cells, kit_only, passes):
    reports = {"long_hold_cells": report("long_hold_cells", cells=hold_cells),
               "long_kit_only": report("long_kit_only", cells=kit_only)}
    found = hold_repair.compare(RUNS["long_hold_cells"], reports)
    print(found)
    assert (found == []) == passes


def test_equal_areas_fail():
    reports = {"long_hold_cells": report("long_hold_cells", cells=["thadl_tgdly4_1"] * 2),
               "long_kit_only": report("long_kit_only", cells=["thadl_hold_1"])}
    assert hold_repair.compare(RUNS["long_hold_cells"], reports) != []


def test_comparison_without_the_other_report_fails():
    found = hold_repair.compare(RUNS["long_hold_cells"], {"long_hold_cells": report("long_hold_cells")})
    assert found and "no report" in found[0]


# running OpenROAD

def fake_openroad(folder, body):
    path = Path(folder) / "openroad"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return {**os.environ, "PATH": str(folder)}


@pytest.mark.parametrize("body, message", [
    ("exit 139", "exited with 139"),
    ("exit 0", "no report"),
    ("printf 'hold_slack_before_ns -1.2\\n' > report.txt", "does not end with 'end'"),
])
def test_openroad_that_fails_or_stops_fails(tmp_path, body, message):
    environ = fake_openroad(tmp_path, body)
    with pytest.raises(HoldRepairError, match=message):
        hold_repair.run_openroad(RUNS["long_hold_cells"], CONFIG, tmp_path / "run", environ)


@pytest.mark.parametrize("unset, message", [("PDK_ROOT", "PDK_ROOT is not set"),
                                            ("FLOW_HOME", "FLOW_HOME is not set")])
def test_missing_setting_fails(tmp_path, unset, message):
    environ = fake_openroad(tmp_path, "exit 0")
    environ.pop(unset, None)
    with pytest.raises(HoldRepairError, match=message):
        hold_repair.run_openroad(RUNS["long_hold_cells"], CONFIG, tmp_path / "run", environ)


def test_missing_kit_file_fails(tmp_path):
    environ = fake_openroad(tmp_path, "exit 0") | {"PDK_ROOT": str(tmp_path / "nokit")}
    with pytest.raises(HoldRepairError, match="no file"):
        hold_repair.run_openroad(RUNS["long_hold_cells"], CONFIG, tmp_path / "run", environ)


def test_missing_openroad_fails(tmp_path):
    with pytest.raises(HoldRepairError, match="not on the PATH"):
        hold_repair.run_openroad(RUNS["long_hold_cells"], CONFIG, tmp_path / "run",
                                 {**os.environ, "PATH": str(tmp_path)})


def test_command_fails_without_a_run_list(tmp_path, capsys):
    assert hold_repair.main(["--runs", str(tmp_path / "nothing.toml"), "--out", str(tmp_path)]) == 1
    assert "no run list" in capsys.readouterr().err


def test_runs_of_make_library_meet_their_expectations_and_equal_the_committed_results():
    # make library ran every run on the views that it had just built; they are judged again here
    built = ROOT / "build" / "hold_repair"
    assert (built / "results.toml").is_file(), f"no {built / 'results.toml'}; run make library first"
    reports, faults = {}, {}
    for run in CONFIG.runs:
        report = built / run.name / "report.txt"
        reports[run.name] = hold_repair.read_report(hold_repair.text_of(report, run.name), str(report))
        faults[run.name] = hold_repair.judge(run, CONFIG, reports[run.name])
    for run in CONFIG.runs:
        if run.smaller_than:
            faults[run.name] += hold_repair.compare(run, reports)
    flow_reports = {}
    for run in CONFIG.flow.runs:
        folder = (built / run.name).resolve()
        hooks = [(variable, folder / file) for variable, file in (*run.hooks, ("PRE_GLOBAL_ROUTE_TCL", hold_repair.PROBE))]
        flow_reports[run.name] = hold_repair.read_flow(run, folder, hooks)
        faults[run.name] = hold_repair.judge_flow(run, CONFIG, flow_reports[run.name])
    print("\n".join([*hold_repair.table(CONFIG, reports, faults), *hold_repair.flow_table(CONFIG, flow_reports, faults)]))
    assert not any(faults.values()), faults

    # the results file holds what the runs' own files hold, and equals the committed one
    text = hold_repair.results_text(CONFIG, reports, faults, hold_repair.openroad_version(), flow_reports)
    assert (built / "results.toml").read_text() == text
    assert (ROOT / "cells" / "bench" / "hold_repair.toml").read_text() == text


def test_run_of_make_library_with_a_garbled_report_fails(tmp_path):
    built = ROOT / "build" / "hold_repair" / "long_hold_cells" / "report.txt"
    assert built.is_file(), f"no {built}; run make library first"
    text = built.read_text().replace("hold_slack_after_ns", "hold_slack_after")
    with pytest.raises(HoldRepairError):
        hold_repair.read_report(text, "garbled copy")


def test_views_given_by_relative_path_reach_openroad_whole(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lefs, liberties, _ = hold_repair.inputs(RUNS["long_hold_cells"], os.environ, "cells/lef",
                                            "cells/lib/thadl_typ_1p20V_25C.lib")
    print(lefs[-1], liberties[-1])
    assert all(Path(path).is_absolute() for path in [*lefs, *liberties])
    assert liberties[-1] == ROOT / "cells" / "lib" / "thadl_typ_1p20V_25C.lib"


def test_missing_library_liberty_fails(tmp_path):
    with pytest.raises(HoldRepairError, match="no file"):
        hold_repair.inputs(RUNS["long_hold_cells"], os.environ, ROOT / "cells" / "lef", tmp_path / "absent.lib")


def test_library_lef_folder_without_lef_fails(tmp_path):
    with pytest.raises(HoldRepairError, match="no thadl LEF"):
        hold_repair.inputs(RUNS["long_hold_cells"], os.environ, tmp_path, ROOT / "cells" / "lib" / "thadl_typ_1p20V_25C.lib")


# ORFS runs

CASES = ROOT / "tests" / "cases" / "hold_repair"
FLOW_RUNS = {run.name: run for run in CONFIG.flow.runs}
PROBE_TEXT = (CASES / "grt_probe.txt").read_text()
CASE_RUN = Path("/run/pre_cts_only")
CASE_HOOKS = [("PRE_CTS_TCL", CASE_RUN / "disable_pruning.tcl"),
              ("PRE_GLOBAL_ROUTE_TCL", CASE_RUN / "grt_probe.tcl")]
GRT_REPAIR = "repair_timing -setup_margin 0 -hold_margin 0 -repair_tns 100 -skip_vt_swap -verbose"
CTS_REPAIR = GRT_REPAIR.replace("-verbose", "-match_cell_footprint -verbose")


def test_committed_orfs_runs():
    assert CONFIG.flow.path == "long" and CONFIG.flow.variables == ("SKIP_VT_SWAP=1",)
    assert list(FLOW_RUNS) == ["pre_cts_only", "pre_and_post_cts"]
    assert FLOW_RUNS["pre_and_post_cts"].hooks == (("PRE_CTS_TCL", "disable_pruning.tcl"),
                                                   ("POST_CTS_TCL", "enable_pruning.tcl"))
    assert (FLOW_RUNS["pre_cts_only"].cts_inserts, FLOW_RUNS["pre_cts_only"].grt_chooses) == ("thadl_hold_1", None)


@pytest.mark.parametrize("old, new, message", [
    ('path = "long"\ndie', 'path = "longer"\ndie', "orfs.path is 'longer', not one of"),
    ("die_area_um = [0, 0, 100, 100]", "die_area_um = [0, 0, 100]", r"not \[x1, y1, x2, y2\]"),
    ("die_area_um = [0, 0, 100, 100]", "die_area_um = [100, 0, 0, 100]", "not a rectangle"),
    ("die_area_um = [0, 0, 100, 100]", 'die_area_um = [0, 0, "100", 100]', "not a number"),
    ("core_area_um = [20, 20, 80, 80]", "core_area_um = [20, 20, 120, 80]", "not inside the die area"),
    ("place_density = 0.3", "place_density = 1.3", "not above 0 and at most 1"),
    ("place_density = 0.3", 'place_density = "0.3"', "not a number"),
    ('variables = ["SKIP_VT_SWAP=1"]', 'variables = "SKIP_VT_SWAP=1"', "not a list"),
    ('variables = ["SKIP_VT_SWAP=1"]', 'variables = ["SKIP_VT_SWAP 1"]', "not VARIABLE=value"),
    ('variables = ["SKIP_VT_SWAP=1"]', 'variables = ["skip_vt_swap=1"]', "not VARIABLE=value"),
    ('variables = ["SKIP_VT_SWAP=1"]', 'variables = ["NUM_CORES=4"]', "which the runs set themselves"),
    ('variables = ["SKIP_VT_SWAP=1"]', 'variables = ["PRE_GLOBAL_ROUTE_TCL=x.tcl"]', "the runs set themselves"),
    ('name = "pre_cts_only"', 'name = "long_hold_cells"', "taken by another run"),
    ('name = "pre_cts_only"', 'name = "orfs_place"', "taken by another run"),
    ('name = "pre_cts_only"', 'name = "pre_and_post_cts"', "taken by another run"),
    ('name = "pre_cts_only"', 'name = "pre cts"', "not a word"),
    ('hooks = ["PRE_CTS_TCL=disable_pruning.tcl"]', 'hooks = []', "not a list of hooks"),
    ('hooks = ["PRE_CTS_TCL=disable_pruning.tcl"]', 'hooks = ["PRE_GLOBAL_ROUTE_TCL=disable_pruning.tcl"]',
     "not one of the hooks"),
    ('hooks = ["PRE_CTS_TCL=disable_pruning.tcl"]', 'hooks = ["PRE_CTS_TCL=nothing.tcl"]', "is no file"),
    ('"POST_CTS_TCL=enable_pruning.tcl"', '"PRE_CTS_TCL=enable_pruning.tcl"', "a hook is given twice"),
    ('grt_chooses = "kit"', 'grt_chooses = ""', "grt_chooses is '', not a cell name"),
    ('cts_inserts = "thadl_hold_1"\n\n', "cts_inserts = 1\n\n", "cts_inserts is 1, not a cell name"),
])
def test_garbled_orfs_run_list_fails(old, new, message):
    assert old in RUN_LIST
    with pytest.raises(HoldRepairError, match=message):
        hold_repair.load_runs(RUN_LIST.replace(old, new, 1))


def test_run_list_without_orfs_runs_fails():
    before, _ = RUN_LIST.split("\n[orfs]\n")
    with pytest.raises(HoldRepairError, match=r"has no \[orfs\] table"):
        hold_repair.load_runs(before)
    before, _ = RUN_LIST.split("\n[[orfs.run]]\n", 1)
    with pytest.raises(HoldRepairError, match=r"has no \[\[orfs.run\]\] entry"):
        hold_repair.load_runs(before)


def test_orfs_inputs():
    text = hold_repair.netlist(output=True)
    assert "module hold_path (clk, q);" in text and "  output q;" in text and ".Q(q)" in text
    assert "captured," not in text and "module hold_path (clk);" in hold_repair.netlist()
    config = hold_repair.flow_config(CONFIG, Path("/run/orfs_place"), [Path("/views/thadl_hold_1.lef")],
                                     Path("/views/thadl_typ_1p20V_25C.lib"))
    assert "export DIE_AREA = 0 0 100 100\n" in config and "export CORE_AREA = 20 20 80 80\n" in config
    assert "export SYNTH_NETLIST_FILES = /run/orfs_place/netlist.v\n" in config
    assert "export ADDITIONAL_TYP_LIBS = /views/thadl_typ_1p20V_25C.lib\n" in config


def test_flow_environment_leaves_out_orfs_variables_and_make_flags():
    flow_home = Path(os.environ["FLOW_HOME"])
    environ = {"PATH": "/bin", "PLATFORM": "nokit", "SKIP_CTS_REPAIR_TIMING": "1", "MAKEFLAGS": "-j2",
               "MAKELEVEL": "1", "PDK_ROOT": "/pdk"}
    assert hold_repair.flow_environment(environ, flow_home) == {"PATH": "/bin", "PDK_ROOT": "/pdk"}
    with pytest.raises(HoldRepairError, match="no file"):
        hold_repair.flow_environment(environ, flow_home / "nothing")


# stage logs

def test_repair_lines_of_the_case():
    assert hold_repair.repair_line((CASES / "cts_log.txt").read_text(), "cts.log") == CTS_REPAIR
    assert hold_repair.repair_line((CASES / "grt_log.txt").read_text(), "grt.log") == GRT_REPAIR


@pytest.mark.parametrize("extra, count", [
    ("", 1),
    ("Took 6 seconds: repair_timing -verbose\nrepair_timing_helper\n  repair_timing -verbose\n", 1),
    (f"{GRT_REPAIR}\n", 2),
    ("repair_timing\n", 2),
])
def test_repair_line_counts_only_logged_commands(extra, count):
    text = (CASES / "grt_log.txt").read_text() + extra
    if count == 1:
        assert hold_repair.repair_line(text, "grt.log") == GRT_REPAIR
    else:
        with pytest.raises(HoldRepairError, match=f"holds {count} repair_timing commands"):
            hold_repair.repair_line(text, "grt.log")


def test_log_without_a_repair_fails():
    text = "\n".join(line for line in (CASES / "cts_log.txt").read_text().splitlines() if "repair_timing " not in line)
    with pytest.raises(HoldRepairError, match="holds 0 repair_timing commands"):
        hold_repair.repair_line(text, "cts.log")


@pytest.mark.parametrize("path, passes", [
    (CASE_RUN / "disable_pruning.tcl", True),
    (CASE_RUN / "enable_pruning.tcl", False),
    (Path("/run/pre_cts_only/disable_pruning"), False),
])
def test_hook_must_show_in_its_stage_log(path, passes):
    text = (CASES / "cts_log.txt").read_text()
    if passes:
        hold_repair.check_sourced(text, path, "cts.log")
    else:
        with pytest.raises(HoldRepairError, match="did not run that hook"):
            hold_repair.check_sourced(text, path, "cts.log")


# probe report

def probe(text=PROBE_TEXT):
    return hold_repair.read_probe(text, "grt_probe.txt")


def test_probe_of_the_case():
    pruning, buffer, instances = probe()
    assert pruning is True and buffer == "thadl_hold_1"
    assert len(instances) == 10 and ("hold5", "thadl_hold_1") in instances
    assert probe(PROBE_TEXT.replace("pruning true", "pruning false"))[0] is False


@pytest.mark.parametrize("prefix, message", [
    ("disable_buffer_pruning ", "has no disable_buffer_pruning"),
    ("hold_buffer ", "has no hold_buffer"),
    ("instance ", "has no instance"),
    ("end", "does not end with 'end'"),
])
def test_probe_without_a_line_fails(prefix, message):
    text = "\n".join(line for line in PROBE_TEXT.splitlines() if not line.startswith(prefix)) + "\n"
    with pytest.raises(HoldRepairError, match=message):
        probe(text)


@pytest.mark.parametrize("old, new, message", [
    ("disable_buffer_pruning true", "disable_buffer_pruning yes", "'yes', not true or false"),
    ("disable_buffer_pruning true", "disable_buffer_pruning", "'', not true or false"),
    ("disable_buffer_pruning true", "-disable_buffer_pruning:            true", "cannot be read"),
    ("disable_buffer_pruning true", "disable_buffer_pruning true\ndisable_buffer_pruning false", "given twice"),
    ("hold_buffer thadl_hold_1", "hold_buffer thadl_hold_1 sg13g2_dlygate4sd3_1", "holds 2 words"),
    ("hold_buffer thadl_hold_1", "hold_buffer thadl_hold_1\nhold_buffer thadl_hold_1", "given twice"),
    ("instance hold5 thadl_hold_1", "instance hold5", "cannot be read"),
    ("instance hold5 thadl_hold_1", "instance hold5 thadl_hold_1\n", "is empty"),
])
def test_garbled_probe_fails(old, new, message):
    assert old in PROBE_TEXT
    with pytest.raises(HoldRepairError, match=message):
        probe(PROBE_TEXT.replace(old, new, 1))


def test_empty_probe_fails():
    with pytest.raises(HoldRepairError, match="does not end with 'end'"):
        probe("")


# one ORFS run from its folder

def flow_folder(folder, drop=None):
    """A run folder holding the case logs and probe report where ORFS writes them, less one."""
    logs, reports = hold_repair.flow_folders(folder)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for target, case in ((logs / "4_1_cts.log", "cts_log.txt"), (logs / "5_1_grt.log", "grt_log.txt"),
                         (reports / "grt_probe.txt", "grt_probe.txt")):
        if case != drop:
            target.write_text((CASES / case).read_text())
    return folder


def test_orfs_run_from_the_case(tmp_path):
    found = hold_repair.read_flow(FLOW_RUNS["pre_cts_only"], flow_folder(tmp_path), CASE_HOOKS)
    assert (found.cts_repair, found.grt_repair) == (CTS_REPAIR, GRT_REPAIR)
    assert (found.pruning_disabled, found.hold_buffer) == (True, "thadl_hold_1")
    assert hold_repair.hold_cells(found, CONFIG) == ["thadl_hold_1"]
    assert hold_repair.judge_flow(FLOW_RUNS["pre_cts_only"], CONFIG, found) == []


@pytest.mark.parametrize("drop", ["cts_log.txt", "grt_log.txt", "grt_probe.txt"])
def test_orfs_run_without_a_file_fails(tmp_path, drop):
    with pytest.raises(HoldRepairError, match="run pre_cts_only: no file"):
        hold_repair.read_flow(FLOW_RUNS["pre_cts_only"], flow_folder(tmp_path, drop), CASE_HOOKS)


def test_orfs_run_whose_hook_did_not_run_fails(tmp_path):
    hooks = [*CASE_HOOKS, ("POST_CTS_TCL", CASE_RUN / "enable_pruning.tcl")]
    with pytest.raises(HoldRepairError, match="4_1_cts.log does not show 'source /run/pre_cts_only/enable"):
        hold_repair.read_flow(FLOW_RUNS["pre_cts_only"], flow_folder(tmp_path), hooks)


def flow_report(cells=("thadl_hold_1",), buffer="thadl_hold_1", pruning=True):
    instances = [("launch", "sg13g2_dfrbp_1"), ("capture", "sg13g2_dfrbp_1"), ("clkbuf_0_clk", "sg13g2_buf_2")]
    instances += [(f"hold{number}", cell) for number, cell in enumerate(cells, start=1)]
    return hold_repair.FlowReport(CTS_REPAIR, GRT_REPAIR, pruning, buffer, instances)


@pytest.mark.parametrize("name, cells, buffer, message", [
    ("pre_cts_only", ["thadl_hold_1"], "thadl_hold_1", None),
    ("pre_cts_only", ["thadl_hold_1"], "sg13g2_dlygate4sd3_1", None),        # not judged, only recorded
    ("pre_cts_only", [], "thadl_hold_1", "the CTS repair inserted no hold cell"),
    ("pre_cts_only", ["thadl_hold_1", "sg13g2_dlygate4sd3_1"], "thadl_hold_1",
     "the CTS repair inserted sg13g2_dlygate4sd3_1, not thadl_hold_1"),
    ("pre_cts_only", ["thadl_tgdly4_1"], "thadl_hold_1", "inserted thadl_tgdly4_1"),
    ("pre_and_post_cts", ["thadl_hold_1"], "sg13g2_dlygate4sd3_1", None),
    ("pre_and_post_cts", ["thadl_hold_1"], "sg13g2_dlygate4sd1_1", None),
    ("pre_and_post_cts", ["thadl_hold_1"], "thadl_hold_1", "global route stage is thadl_hold_1, not sg13g2_dly"),
    ("pre_and_post_cts", ["thadl_hold_1"], "sg13g2_buf_1", "global route stage is sg13g2_buf_1, not sg13g2_dly"),
])
def test_judgement_of_an_orfs_run(name, cells, buffer, message):
    found = hold_repair.judge_flow(FLOW_RUNS[name], CONFIG, flow_report(cells, buffer))
    print(found)
    assert (found == []) if message is None else any(message in fault for fault in found)


# running ORFS

def fake_make(folder, body):
    """A folder with a make script of the given body and the real openroad, for the PATH."""
    path = Path(folder) / "make"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return {**os.environ, "PATH": f"{folder}:{os.environ['PATH']}"}


def test_make_that_fails_names_the_folder(tmp_path):
    environ = fake_make(tmp_path, "echo 'Error 2' >&2; exit 2")
    message = re.escape(f"ORFS placement: make exited with 2 in {tmp_path / 'out'}")
    with pytest.raises(HoldRepairError, match=message):
        hold_repair.place_flow(CONFIG, tmp_path / "out", environ)
    assert "Error 2" in (tmp_path / "out" / "orfs_place" / "make.log").read_text()


def test_make_that_hangs_is_stopped(tmp_path, monkeypatch):
    monkeypatch.setattr(hold_repair, "ORFS_TIMEOUT_S", 1)
    environ = fake_make(tmp_path, "sleep 30")
    with pytest.raises(HoldRepairError, match="make did not finish in 1 s in"):
        hold_repair.run_make([str(tmp_path / "make")], tmp_path, environ, "ORFS placement")


def test_orfs_run_without_a_placed_design_fails(tmp_path):
    environ = fake_make(tmp_path, "exit 0")
    setup = hold_repair.place_flow(CONFIG, tmp_path / "out", environ)
    assert "SKIP_VT_SWAP=1" in setup.arguments and "NUM_CORES=1" in setup.arguments
    with pytest.raises(HoldRepairError, match="run pre_cts_only: no placed design"):
        hold_repair.run_flow(FLOW_RUNS["pre_cts_only"], setup, tmp_path / "out")


@pytest.mark.parametrize("change, message", [
    ({"FLOW_HOME": ""}, "FLOW_HOME is not set"),
    ({"FLOW_HOME": "/nokit"}, "ORFS: no file /nokit/Makefile"),
    ({"PATH": "/nokit"}, "make is not on the PATH"),
])
def test_orfs_without_its_tools_fails(tmp_path, change, message):
    with pytest.raises(HoldRepairError, match=message):
        hold_repair.place_flow(CONFIG, tmp_path, {**os.environ, **change})


def test_orfs_without_library_views_fails(tmp_path):
    with pytest.raises(HoldRepairError, match="no thadl LEF"):
        hold_repair.place_flow(CONFIG, tmp_path, os.environ, tmp_path)
    with pytest.raises(HoldRepairError, match="ORFS: no file"):
        hold_repair.place_flow(CONFIG, tmp_path, os.environ, ROOT / "cells" / "lef", tmp_path / "absent.lib")


def test_command_fails_when_orfs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", fake_make(tmp_path, "exit 2")["PATH"])
    assert hold_repair.main(["--out", str(tmp_path / "out")]) == 1
    output = capsys.readouterr()
    assert f"make exited with 2 in {tmp_path / 'out' / 'orfs_place'}" in output.out
    assert "FAILED: pre_cts_only, pre_and_post_cts" in output.err
    results = (tmp_path / "out" / "results.toml").read_text()
    assert "[orfs.pre_cts_only]" in results and "passed = false" in results

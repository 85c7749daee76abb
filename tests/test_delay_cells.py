"""The delay_cells bench: its cell files, and its figures from printed values; no ngspice"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from thadl import bench as shared, spice
from thadl.bench import delay_cells as dc
from thadl.bench.delay_cells import BenchError
from thadl.bench_cells import BENCH_SETTLE_NS, CELLS

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "delay_cells.sp"
LIMITS = tomllib.loads((ROOT / "signoff" / "thadl.limits.toml").read_text())["spec"]


def limit(figure):
    """(min, max) of the locked row that judges delay_cells.FIGURE"""
    row, = [row for row in LIMITS if row.get("figure") == f"delay_cells.{figure}"]
    return row.get("min"), row.get("max")


def within(figure, number):
    low, high = limit(figure)
    return (low is None or number >= low) and (high is None or number <= high)


def logs(changes=None, drop=()):
    """{short name: log} as the deck prints it for each cell: every line and load at 100 ps delay and
    50 ps transition, with changes and drops given by the names that the bench prints."""
    found = {}
    for short in CELLS:
        lines = ["No. of Data Rows : 14019"]
        for line in dc.lines_of(short):
            for load in dc.LOADS:
                for kind in dc.KINDS:
                    for edge in dc.EDGES:
                        name = f"{load}_{edge}_{kind}_ps"
                        printed = f"{dc.prefix(short, line)}_{name}"
                        number = (changes or {}).get(printed, 100.0 if kind == "delay" else 50.0)
                        if printed not in drop:
                            lines.append(f"{line}_{name} = {number}")
        lines += ["Total analysis time (seconds) = 7.12511",
                  "Note: Simulation executed from .control section"]
        found[short] = "\n".join(lines) + "\n"
    return found


def values(changes=None, drop=()):
    """The values of every cell's log, by the names that the bench prints."""
    found = {}
    for short, text in logs(changes, drop).items():
        found |= dc.cell_values(text, short)
    return found


def lef(macro, size="SIZE 4.32 BY 3.78 ;"):
    return f"VERSION 5.7 ;\nMACRO {macro}\n  CLASS CORE ;\n  {size}\n  SITE CoreSite ;\nEND {macro}\nEND LIBRARY\n"


def netlist(swap=None):
    """cells.spice as signoff gives it: each cell with its ports, and SWAP's A and X swapped."""
    lines = ["* The cells of bench delay_cells"]
    for cell in CELLS.values():
        ports = " ".join(shared.ports(cell))
        if cell == swap:
            ports = ports.replace("A", "@").replace("X", "A").replace("@", "X")
        lines += [f".subckt {cell} {ports}", "R0 VDD VSS 1meg", ".ends"]
    return "\n".join(lines) + "\n"


AREAS = {"hold_1": 20.0, "dlygate4sd3_1": 16.0}


# picking the larger, shorter and worst values

@pytest.mark.parametrize("rise, fall", [(100.0, 120.0), (120.0, 100.0)])
def test_rise_fall_is_larger_over_smaller_in_either_order(rise, fall):
    assert dc.rise_fall(rise, fall) == pytest.approx(1.2)


@pytest.mark.parametrize("delays", [(300.0, 200.0), (200.0, 300.0)])
@pytest.mark.parametrize("reference", [(150.0, 160.0), (160.0, 150.0)])
def test_area_ratio_by_hand_takes_the_shorter_edges(delays, reference):
    # cell: 200 ps / 20 um2 = 10 ps/um2; kit cell: 150 ps / 16 um2 = 9.375 ps/um2; 10 / 9.375
    assert dc.area_ratio(delays, 20.0, reference, 16.0) == pytest.approx(1.0666667, rel=1e-6)


def test_area_ratio_from_printed_values_by_hand():
    found = dc.figures(values({"hold_1_copy_rise_delay_ps": 1164.8, "hold_1_copy_fall_delay_ps": 1181.8,
                               "dlygate4sd3_1_copy_rise_delay_ps": 398.23,
                               "dlygate4sd3_1_copy_fall_delay_ps": 382.06}),
                       {"hold_1": 7.68 * 3.78, "dlygate4sd3_1": 4.32 * 3.78})
    # shorter edges over areas of 7.68 x 3.78 and 4.32 x 3.78 um2:
    # (1164.8 / 29.0304) / (382.06 / 16.3296) = 40.12346 / 23.39678 = 1.714914
    assert found["hold_1_area_ratio"] == pytest.approx(1.714914, rel=1e-6)


@pytest.mark.parametrize("slow_at, fast_at", [("c23p4f", "c300f"), ("c300f", "c23p4f")])
@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_slew_ratio_is_the_worst_load_of_the_slower_edges(slow_at, fast_at, slow_edge):
    # the cell's slower edge is 90 ps at one load (1.8 over the kit cell's 50) and 60 at the other (1.2)
    changes = {f"hold_1_{slow_at}_{slow_edge}_slew_ps": 90.0, f"hold_1_{fast_at}_{slow_edge}_slew_ps": 60.0,
               f"dlygate4sd3_1_{slow_at}_{slow_edge}_slew_ps": 40.0}
    found = dc.figures(values(changes), AREAS)
    assert found["hold_1_slew_ratio"] == pytest.approx(1.8)
    assert found["tgdly4_1_slew_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("slew", [(70.0, 50.0), (50.0, 70.0)])
@pytest.mark.parametrize("reference", [(40.0, 35.0), (35.0, 40.0)])
def test_slew_ratio_takes_the_slower_edge_of_each_cell(slew, reference):
    assert dc.slew_ratio({"c23p4f": slew}, {"c23p4f": reference}) == pytest.approx(70.0 / 40.0)


def test_slew_ratio_needs_the_same_loads():
    with pytest.raises(BenchError, match="c300f"):
        dc.slew_ratio({"c23p4f": (1.0, 1.0)}, {"c300f": (1.0, 1.0)})


# figures of each line of the pair, reported only; one line is changed at a time, in both orders

@pytest.mark.parametrize("changed, kept", [("x1", "x2"), ("x2", "x1")])
def test_line_figures_keep_to_their_own_line(changed, kept):
    found = dc.line_figures(values({f"dlypair_1_{changed}_c300f_rise_slew_ps": 80.0,
                                    f"dlypair_1_{changed}_c23p4f_fall_delay_ps": 130.0}))
    print(found)
    assert sorted(found) == ["dlypair_1_x1_rise_fall", "dlypair_1_x1_slew_ratio",
                             "dlypair_1_x2_rise_fall", "dlypair_1_x2_slew_ratio"]
    assert found[f"dlypair_1_{changed}_slew_ratio"] == pytest.approx(1.6)
    assert found[f"dlypair_1_{changed}_rise_fall"] == pytest.approx(1.3)
    assert found[f"dlypair_1_{kept}_slew_ratio"] == pytest.approx(1.0)
    assert found[f"dlypair_1_{kept}_rise_fall"] == pytest.approx(1.0)


@pytest.mark.parametrize("slow_at, fast_at", [("c23p4f", "c300f"), ("c300f", "c23p4f")])
def test_line_slew_ratio_is_the_worst_load(slow_at, fast_at):
    found = dc.line_figures(values({f"dlypair_1_x2_{slow_at}_fall_slew_ps": 90.0,
                                    f"dlypair_1_x2_{fast_at}_fall_slew_ps": 60.0}))
    assert found["dlypair_1_x2_slew_ratio"] == pytest.approx(1.8)


def test_line_figures_are_not_judged():
    judged = {row["figure"].split(".", 1)[1] for row in LIMITS if row.get("figure", "").startswith("delay_cells.")}
    assert not judged & set(dc.line_figures(values()))


def test_line_value_missing_from_the_figures_is_named():
    found = values()
    del found["dlypair_1_x2_c23p4f_rise_delay_ps"]
    with pytest.raises(BenchError, match="no value dlypair_1_x2_c23p4f_rise_delay_ps"):
        dc.line_figures(found)


def test_negative_line_delay_fails():
    with pytest.raises(BenchError, match="dlypair_1_x1_c23p4f_rise_delay_ps is -5"):
        dc.line_figures(values({"dlypair_1_x1_c23p4f_rise_delay_ps": -5.0}))


# just past each locked limit

@pytest.mark.parametrize("cell", ["hold_1", "tgdly4_1"])
@pytest.mark.parametrize("ratio, inside", [(1.1501, False), (1.1499, True)])
@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_rise_fall_just_past_the_limit(cell, ratio, inside, slow_edge):
    found = dc.figures(values({f"{cell}_c23p4f_{slow_edge}_delay_ps": 100.0 * ratio}), AREAS)
    assert found[f"{cell}_rise_fall"] == pytest.approx(ratio, rel=1e-9)
    assert within(f"{cell}_rise_fall", found[f"{cell}_rise_fall"]) is inside


@pytest.mark.parametrize("cell", ["hold_1", "tgdly4_1"])
@pytest.mark.parametrize("ratio, inside", [(1.5001, False), (1.4999, True)])
@pytest.mark.parametrize("load", dc.SLEW_LOADS)
def test_slew_ratio_just_past_the_limit(cell, ratio, inside, load):
    found = dc.figures(values({f"{cell}_{load}_fall_slew_ps": 50.0 * ratio}), AREAS)
    assert found[f"{cell}_slew_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert within(f"{cell}_slew_ratio", found[f"{cell}_slew_ratio"]) is inside


@pytest.mark.parametrize("ratio, inside", [(1.4999, False), (1.5001, True)])
def test_area_ratio_just_past_the_limit(ratio, inside):
    # the kit cell: 100 ps over 16 um2; thadl_hold_1 over 20 um2 needs 125 ps for a ratio of 1
    found = dc.figures(values({"hold_1_copy_rise_delay_ps": 125.0 * ratio,
                               "hold_1_copy_fall_delay_ps": 125.0 * ratio + 1}), AREAS)
    assert found["hold_1_area_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert within("hold_1_area_ratio", found["hold_1_area_ratio"]) is inside


def test_every_locked_row_of_the_bench_is_computed():
    wanted = {row["figure"].split(".", 1)[1] for row in LIMITS if row.get("figure", "").startswith("delay_cells.")}
    assert wanted == set(dc.figures(values(), AREAS))


# missing or garbled input

def test_missing_measure_line_is_named_with_its_cell():
    with pytest.raises(BenchError, match="hold_1/ngspice.log has no line 'x_c23p4f_fall_delay_ps = number'"):
        values(drop={"hold_1_c23p4f_fall_delay_ps"})


@pytest.mark.parametrize("line", ["x1", "x2"])
def test_missing_measure_line_of_one_line_is_named(line):
    with pytest.raises(BenchError, match=f"dlypair_1/ngspice.log has no line '{line}_c300f_rise_slew_ps = number'"):
        values(drop={f"dlypair_1_{line}_c300f_rise_slew_ps"})


@pytest.mark.parametrize("short, name", [("tgdly4_1", "x1_copy_rise_delay_ps"), ("dlypair_1", "x_copy_rise_delay_ps"),
                                         ("dlypair_1", "x3_c23p4f_fall_slew_ps")])
def test_value_of_a_line_that_the_cell_does_not_have_fails(short, name):
    with pytest.raises(BenchError, match=f"prints {name}, which is no line of {CELLS[short]}"):
        dc.cell_values(logs()[short] + f"{name} = 120\n", short)


@pytest.mark.parametrize("word", ["", "abc", "nan", "1.2.3"])
def test_value_that_is_not_a_number_is_named(word):
    text = logs()["tgdly4_1"] + f"x_c300f_rise_slew_ps = {word}\n"
    with pytest.raises(BenchError, match="tgdly4_1/ngspice.log: x_c300f_rise_slew_ps is .*not a number"):
        dc.cell_values(text, "tgdly4_1")


def test_value_printed_twice_differently_fails():
    with pytest.raises(BenchError, match="hold_1/ngspice.log: x_copy_rise_delay_ps is printed twice"):
        dc.cell_values(logs()["hold_1"] + "x_copy_rise_delay_ps = 99\n", "hold_1")


def test_values_of_one_cell_are_not_read_as_another_cells():
    found = dc.cell_values(logs({"hold_1_copy_rise_delay_ps": 1752.32})["hold_1"], "hold_1")
    assert len(found) == len(dc.LOADS) * len(dc.EDGES) * len(dc.KINDS)
    assert found["hold_1_copy_rise_delay_ps"] == 1752.32
    assert all(name.startswith("hold_1_") for name in found)


def test_values_of_each_line_keep_their_line():
    found = dc.cell_values(logs({"dlypair_1_x2_copy_rise_delay_ps": 241.5})["dlypair_1"], "dlypair_1")
    assert len(found) == 2 * len(dc.LOADS) * len(dc.EDGES) * len(dc.KINDS)
    assert found["dlypair_1_x2_copy_rise_delay_ps"] == 241.5 and found["dlypair_1_x1_copy_rise_delay_ps"] == 100.0
    assert all(name.startswith(("dlypair_1_x1_", "dlypair_1_x2_")) for name in found)


def test_negative_delay_fails():
    with pytest.raises(BenchError, match="dlygate4sd3_1_copy_fall_delay_ps is -3"):
        dc.figures(values({"dlygate4sd3_1_copy_fall_delay_ps": -3.0}), AREAS)


def test_value_missing_from_the_figures_is_named():
    found = values()
    del found["tgdly4_1_c300f_rise_slew_ps"]
    with pytest.raises(BenchError, match="no value tgdly4_1_c300f_rise_slew_ps"):
        dc.figures(found, AREAS)


def test_missing_lef_file_is_named(tmp_path):
    with pytest.raises(BenchError, match="no LEF .*thadl_hold_1.lef"):
        dc.area("thadl_hold_1", tmp_path)


def test_kit_lef_needs_pdk_root():
    with pytest.raises(BenchError, match="PDK_ROOT"):
        dc.lef_path("sg13g2_dlygate4sd3_1", ".", None)


def test_kit_cell_area_from_the_kit_lef():
    # the kit must be there: without PDK_ROOT this fails, as the testbench would
    assert dc.area("sg13g2_dlygate4sd3_1", ROOT, os.environ.get("PDK_ROOT")) == pytest.approx(4.32 * 3.78)


# cell.spice and the deck

def instances(text):
    """{instance: (cell, nets)} and {capacitor: (net, value)} of a cell.spice."""
    cells, capacitors = {}, {}
    for words in (line.split() for line in text.splitlines() if line and not line.startswith("*")):
        if words[0][0] == "X":
            cells[words[0]] = (words[-1], words[1:-1])
        elif words[0][0] == "C":
            assert words[2] == "0"
            capacitors[words[0]] = (words[1], words[3])
    return cells, capacitors


@pytest.mark.parametrize("short", list(CELLS))
def test_each_cell_is_wired_on_the_nets_that_the_deck_measures(short):
    cell = CELLS[short]
    by_line = dc.lines_of(short)
    cells, capacitors = instances(dc.cell_text(short))
    assert len(cells) == len(dc.LOADS) + 1
    for line, (output, source) in by_line.items():
        by_a = {}
        for instance, (name, nets) in cells.items():
            assert name == cell
            pins = dict(zip(shared.ports(cell), nets))
            assert len(nets) == len(shared.ports(cell)) and pins["VDD"] == "vdd" and pins["VSS"] == "0"
            by_a.setdefault(pins[source], []).append(pins[output])
        print(short, line, by_a)
        assert sorted(by_a["a"]) == sorted(f"{line}_{load}" for load in dc.LOADS)
        assert by_a[f"{line}_{dc.COPY}"] == ["open" if len(by_line) == 1 else f"open_{line}"]
    assert sorted(capacitors.values()) == sorted((f"{line}_{load}", farads) for line in by_line
                                                 for load, farads in dc.CAPACITORS.items())
    assert dc.cell_text(short).endswith(f".control\nset lines = ( {' '.join(by_line)} )\n.endc\n")


def test_port_order_of_the_thadl_cells_and_of_the_kit_cell():
    assert "\nXtgdly4_1_copy a x_copy vdd 0 thadl_tgdly4_1\n" in dc.cell_text("tgdly4_1")
    assert "\nXhold_1_copy_load x_copy open vdd 0 thadl_hold_1\n" in dc.cell_text("hold_1")
    assert "\nXdlygate4sd3_1_copy x_copy a vdd 0 sg13g2_dlygate4sd3_1\n" in dc.cell_text("dlygate4sd3_1")
    assert "\nCdlygate4sd3_1_c300f x_c300f 0 300f\n" in dc.cell_text("dlygate4sd3_1")


def test_both_lines_of_the_pair_share_the_ramp_and_each_has_its_loads():
    text = dc.cell_text("dlypair_1")
    print(text)
    assert "\nXdlypair_1_copy a a x1_copy x2_copy vdd 0 thadl_dlypair_1\n" in text
    assert "\nXdlypair_1_copy_load x1_copy x2_copy open_x1 open_x2 vdd 0 thadl_dlypair_1\n" in text
    assert "\nXdlypair_1_c23p4f a a x1_c23p4f x2_c23p4f vdd 0 thadl_dlypair_1\n" in text
    assert "\nCdlypair_1_x1_c300f x1_c300f 0 300f\nCdlypair_1_x2_c300f x2_c300f 0 300f\n" in text


def test_cell_text_says_it_is_generated():
    assert dc.cell_text("hold_1").splitlines()[0].endswith("written by thadl/bench/delay_cells.py")


def test_cell_outside_the_bench_has_no_text():
    with pytest.raises(BenchError, match="pdly4_1 is not a cell of the bench"):
        dc.cell_text("pdly4_1")


def test_loads_are_the_liberty_points():
    assert dc.LOADS == ("copy", "c23p4f", "c300f") and dc.SLEW_LOADS == ("c23p4f", "c300f")
    assert dc.CAPACITORS == {"c23p4f": "23.4f", "c300f": "300f"}
    assert dc.RISE_FALL_LOAD in dc.SLEW_LOADS


def test_deck_measures_every_load_of_cell_spice():
    text = DECK.read_text()
    assert [".include header.spice", ".include cells.spice", f".include {dc.CELL}"] == \
        [line for line in text.splitlines() if line.startswith(".include")]
    assert re.findall(r"^foreach line (.*)$", text, re.M) == ["$lines"]
    loads, = re.findall(r"^\s*foreach load (.*)$", text, re.M)
    assert tuple(loads.split()) == dc.LOADS
    for net in re.findall(r"v\((\w*\{[^)]*)\)", text):
        assert net == "{$line}_{$load}"
    assert re.findall(r"^\s*foreach edge (.*)$", text, re.M) == [" ".join(dc.EDGES)]
    assert dc.DECK == DECK


def test_netlist_ports_match_the_bench():
    for cell in CELLS.values():
        shared.check_ports(netlist(), cell)


def test_netlist_with_other_ports_fails_and_names_the_cell():
    with pytest.raises(BenchError, match="gives thadl_hold_1 the ports X A VDD VSS, and the bench wires A X VDD VSS"):
        shared.check_ports(netlist(swap="thadl_hold_1"), "thadl_hold_1")
    with pytest.raises(BenchError, match="gives sg13g2_dlygate4sd3_1 the ports A X VDD VSS"):
        shared.check_ports(netlist(swap="sg13g2_dlygate4sd3_1"), "sg13g2_dlygate4sd3_1")


def test_netlist_ports_on_a_continued_line_are_read():
    found = shared.subckt_ports(".SUBCKT thadl_hold_1 A X\n+ VDD VSS\n.ends\n", "thadl_hold_1")
    assert found == ("A", "X", "VDD", "VSS")


def test_netlist_with_the_lines_of_the_pair_crossed_fails():
    text = netlist().replace(".subckt thadl_dlypair_1 A1 A2 X1 X2", ".subckt thadl_dlypair_1 A1 A2 X2 X1")
    with pytest.raises(BenchError, match="gives thadl_dlypair_1 the ports A1 A2 X2 X1 VDD VSS, and the bench wires "
                                         "A1 A2 X1 X2 VDD VSS"):
        shared.check_ports(text, "thadl_dlypair_1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match="no .subckt thadl_tgdly4_1"):
        shared.check_ports(netlist().replace("thadl_tgdly4_1", "thadl_other_1"), "thadl_tgdly4_1")


def test_signoff_bench_names_every_cell_of_the_runs():
    config = tomllib.loads((ROOT / "signoff" / "thadl.toml").read_text())
    bench, = [entry for entry in config["bench"] if entry["name"] == "delay_cells"]
    assert bench["cell"] == list(CELLS.values())
    assert bench["command"] == "python3 benches/delay_cells.py"
    assert "deck" not in bench and "post" not in bench


# the bench as signoff runs it, with the ngspice runs replaced by printed logs

def bench(tmp_path, environment=None, changes=None, drop=(), failing=None, silent=()):
    """Runs the bench's main on a project root with the hold cell's LEF and a kit LEF; each cell's
    run gives its log, the run of failing fails, and those in silent give none."""
    root = tmp_path / "root"
    (root / "cells" / "lef").mkdir(parents=True)
    (root / "cells" / "lef" / "thadl_hold_1.lef").write_text(lef("thadl_hold_1", "SIZE 5 BY 4 ;"))
    kit = tmp_path / "pdk" / dc.KIT_LEF
    kit.parent.mkdir(parents=True)
    kit.write_text(lef("sg13g2_dlygate4sd3_1", "SIZE 4 BY 4 ;"))
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* given by signoff\n")
    (run / "cells.spice").write_text(netlist())
    texts = logs(changes, drop)
    seen = {}

    def fake_run(cells, folder, header, netlist_path, workers, say):
        seen.update(cells=list(cells), folder=folder, workers=workers)
        found = {}
        for short in cells:
            if short == failing:
                raise BenchError(f"the run of {CELLS[short]} failed: ngspice failed")
            if short not in silent:
                found[short] = texts[short]
        return found

    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
           "SIGNOFF_NETLIST": str(run / "cells.spice"), "PDK_ROOT": str(tmp_path / "pdk"), "JOBS": "2"}
    env.update(environment or {})
    env = {name: value for name, value in env.items() if value is not None}
    return dc.main(env, root=root, run=fake_run), seen


def printed(out):
    return [line.split(" = ") for line in out.splitlines()]


def test_bench_prints_every_value_the_areas_and_the_figures(tmp_path, capsys):
    code, seen = bench(tmp_path, {"JOBS": "8"}, changes={"hold_1_c23p4f_rise_delay_ps": 110.0})
    out = capsys.readouterr()
    assert code == 0, out.err
    names = [name for name, _ in printed(out.out)]
    wanted = [f"{dc.prefix(short, line)}_{load}_{edge}_{kind}_ps" for short in CELLS for line in dc.lines_of(short)
              for load in dc.LOADS for kind in dc.KINDS for edge in dc.EDGES]
    wanted += ["hold_1_area_um2", "dlygate4sd3_1_area_um2", "hold_1_area_ratio", "hold_1_slew_ratio",
               "tgdly4_1_slew_ratio", "hold_1_rise_fall", "tgdly4_1_rise_fall",
               "dlypair_1_x1_slew_ratio", "dlypair_1_x1_rise_fall", "dlypair_1_x2_slew_ratio", "dlypair_1_x2_rise_fall"]
    assert names == wanted
    lines = dict(printed(out.out))
    assert float(lines["hold_1_area_um2"]) == 20 and float(lines["dlygate4sd3_1_area_um2"]) == 16
    assert float(lines["hold_1_rise_fall"]) == pytest.approx(1.1)
    assert float(lines["hold_1_area_ratio"]) == pytest.approx(0.8)
    assert float(lines["hold_1_c23p4f_rise_delay_ps"]) == 110.0
    assert seen == {"cells": list(CELLS), "folder": tmp_path / "run", "workers": len(CELLS)}


@pytest.mark.parametrize("jobs, workers", [("1", 1), ("2", 2), ("3", 3), ("4", 4), ("9", 4)])
def test_runs_at_once_follow_jobs_up_to_the_cell_count(tmp_path, capsys, jobs, workers):
    code, seen = bench(tmp_path, {"JOBS": jobs})
    assert code == 0, capsys.readouterr().err
    assert seen["workers"] == workers


def test_progress_holds_no_figure(tmp_path, capsys):
    bench(tmp_path)
    assert " = " not in capsys.readouterr().err


def test_every_locked_row_of_the_bench_is_printed(tmp_path, capsys):
    wanted = {entry["figure"].split(".", 1)[1] for entry in LIMITS
              if entry.get("figure", "").startswith("delay_cells.")}
    bench(tmp_path)
    assert wanted <= {name for name, _ in printed(capsys.readouterr().out)}


def test_cell_whose_run_fails_fails_the_bench_and_is_named(tmp_path, capsys):
    code, _ = bench(tmp_path, failing="hold_1")
    out = capsys.readouterr()
    assert code == 1 and "the run of thadl_hold_1 failed" in out.err and out.out == ""


def test_cell_without_a_log_fails(tmp_path, capsys):
    code, _ = bench(tmp_path, silent={"dlygate4sd3_1"})
    out = capsys.readouterr()
    assert code == 1 and "the run of sg13g2_dlygate4sd3_1 has no log" in out.err and out.out == ""


def test_log_without_a_value_fails_the_bench(tmp_path, capsys):
    code, _ = bench(tmp_path, drop={"tgdly4_1_c300f_fall_slew_ps"})
    out = capsys.readouterr()
    assert code == 1 and "tgdly4_1/ngspice.log has no line 'x_c300f_fall_slew_ps = number'" in out.err
    assert out.out == ""


@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_DIR", None, "SIGNOFF_DIR is not set"), ("SIGNOFF_DIR", "", "SIGNOFF_DIR is not set"),
    ("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"), ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_NETLIST", "missing.spice", "SIGNOFF_NETLIST names missing.spice"),
    ("SIGNOFF_HEADER", "missing.spice", "SIGNOFF_HEADER names missing.spice"),
    ("PDK_ROOT", None, "PDK_ROOT is not set"),
    ("JOBS", "two", "JOBS is 'two'"), ("JOBS", "0", "JOBS is '0'")])
def test_bench_fails_without_what_signoff_gives(tmp_path, capsys, name, value, words):
    code, seen = bench(tmp_path, {name: value})
    out = capsys.readouterr()
    assert code == 1 and words in out.err and out.out == ""
    assert seen == {}


def test_bench_fails_without_the_kit_lef(tmp_path, capsys):
    code, seen = bench(tmp_path, {"PDK_ROOT": str(tmp_path / "nowhere")})
    out = capsys.readouterr()
    assert code == 1 and "sg13g2_stdcell.lef" in out.err and seen == {}


def test_command_script_fails_without_its_run_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "delay_cells.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stderr and done.stdout == ""


# the runs, with ngspice replaced

def run_files(tmp_path, text=None):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(text or netlist())
    return header, cells


def test_each_cell_runs_the_deck_in_its_own_folder(tmp_path, monkeypatch):
    texts = logs()
    calls = []

    def recorded(deck, folder, files=None):
        calls.append((Path(deck), Path(folder), dict(files)))
        Path(folder).mkdir(parents=True)
        (Path(folder) / dc.LOG).write_text(texts[Path(folder).name])

    monkeypatch.setattr(spice, "run", recorded)
    header, cells = run_files(tmp_path)
    found = dc.run_cells(list(CELLS), tmp_path / "run", header, cells, 2, print)
    assert found == texts
    assert sorted(folder for _, folder, _ in calls) == sorted(tmp_path / "run" / short for short in CELLS)
    for deck, folder, files in calls:
        assert deck == DECK and set(files) == {"header.spice", "cells.spice", dc.CELL}
        assert files[dc.CELL] == dc.cell_text(folder.name) and files["cells.spice"] == netlist()


def test_run_that_writes_no_log_names_its_cell(tmp_path, monkeypatch):
    # ngspice replaced by a run that only makes its folder
    def quiet(deck, folder, files=None):
        Path(folder).mkdir(parents=True)

    monkeypatch.setattr(spice, "run", quiet)
    header, cells = run_files(tmp_path)
    with pytest.raises(BenchError, match="the run of thadl_tgdly4_1 wrote no ngspice.log"):
        dc.run_cells(["tgdly4_1"], tmp_path / "run", header, cells, 1, print)


def test_ngspice_fault_names_its_cell(tmp_path, monkeypatch):
    def failing(deck, folder, files=None):
        if Path(folder).name == "hold_1":
            raise spice.SpiceError("ngspice failed (timestep too small)")
        Path(folder).mkdir(parents=True)
        (Path(folder) / dc.LOG).write_text(logs()[Path(folder).name])

    monkeypatch.setattr(spice, "run", failing)
    header, cells = run_files(tmp_path)
    with pytest.raises(BenchError, match="the run of thadl_hold_1 failed: ngspice failed"):
        dc.run_cells(list(CELLS), tmp_path / "run", header, cells, 2, print)


def test_netlist_with_other_ports_stops_before_any_run(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, files=None: calls.append(folder))
    header, cells = run_files(tmp_path, netlist(swap="sg13g2_dlygate4sd3_1"))
    with pytest.raises(BenchError, match="cells.spice gives sg13g2_dlygate4sd3_1 the ports A X VDD VSS"):
        dc.run_cells(list(CELLS), tmp_path / "run", header, cells, 2, print)
    assert calls == []


# windows of each cell

def test_every_cell_has_its_windows_on_the_step_grid():
    for short in CELLS:
        rise, fall = BENCH_SETTLE_NS[short]
        text = dc.cell_text(short)
        print(short, rise, fall)
        assert f".param settle_rise = {rise:g}n" in text and f".param settle_fall = {fall:g}n" in text
        for window in (rise, fall):
            steps = window * 1e-9 / 2e-12
            assert steps == pytest.approx(round(steps), abs=1e-9) and window > 0


def test_cell_without_windows_fails(monkeypatch):
    monkeypatch.setitem(dc.BENCH_SETTLE_NS, "hold_1", None)
    monkeypatch.delitem(dc.BENCH_SETTLE_NS, "hold_1")
    with pytest.raises(BenchError, match="thadl_hold_1 has no windows"):
        dc.cell_text("hold_1")


def test_deck_takes_the_windows_of_the_cell():
    text = dc.DECK.read_text()
    assert ".param t_fall = {t_rise + ramp + settle_rise}" in text
    assert ".param t_stop = {t_fall + ramp + settle_fall}" in text

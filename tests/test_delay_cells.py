"""Figures of the delay_cells bench, from printed values; no ngspice"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from thadl.bench import delay_cells as dc
from thadl.bench.delay_cells import BenchError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "thadl.limits.toml").read_text())["spec"]


def limit(figure):
    """(min, max) of the locked row that judges delay_cells.FIGURE"""
    row, = [row for row in LIMITS if row.get("figure") == f"delay_cells.{figure}"]
    return row.get("min"), row.get("max")


def within(figure, number):
    low, high = limit(figure)
    return (low is None or number >= low) and (high is None or number <= high)


def log_text(changes=None, drop=()):
    """A log as the deck prints it: every cell and load at 100 ps delay and 50 ps transition."""
    values = {f"{cell}_{load}_{edge}_{kind}_ps": 100.0 if kind == "delay" else 50.0
              for cell in dc.CELLS for load in (dc.COPY, *dc.SLEW_LOADS)
              for edge in dc.EDGES for kind in ("delay", "slew")}
    values |= changes or {}
    lines = ["No. of Data Rows : 14019"] + [f"{name} = {number}" for name, number in values.items() if name not in drop]
    return "\n".join(lines) + "\nNote: Simulation executed from .control section\n"


def lef(macro, size="SIZE 4.32 BY 3.78 ;"):
    return f"VERSION 5.7 ;\nMACRO {macro}\n  CLASS CORE ;\n  {size}\n  SITE CoreSite ;\nEND {macro}\nEND LIBRARY\n"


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
    text = log_text({"hold_1_copy_rise_delay_ps": 1164.8, "hold_1_copy_fall_delay_ps": 1181.8,
                     "dlygate4sd3_1_copy_rise_delay_ps": 398.23, "dlygate4sd3_1_copy_fall_delay_ps": 382.06})
    found = dc.figures(dc.read_values(text), {"hold_1": 7.68 * 3.78, "dlygate4sd3_1": 4.32 * 3.78})
    # shorter edges over areas of 7.68 x 3.78 and 4.32 x 3.78 um2:
    # (1164.8 / 29.0304) / (382.06 / 16.3296) = 40.12346 / 23.39678 = 1.714914
    assert found["hold_1_area_ratio"] == pytest.approx(1.714914, rel=1e-6)


@pytest.mark.parametrize("slow_at, fast_at", [("c23p4f", "c300f"), ("c300f", "c23p4f")])
@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_slew_ratio_is_the_worst_load_of_the_slower_edges(slow_at, fast_at, slow_edge):
    # the cell's slower edge is 90 ps at one load (1.8 over the kit cell's 50) and 60 at the other (1.2)
    changes = {f"hold_1_{slow_at}_{slow_edge}_slew_ps": 90.0, f"hold_1_{fast_at}_{slow_edge}_slew_ps": 60.0,
               f"dlygate4sd3_1_{slow_at}_{slow_edge}_slew_ps": 40.0}
    found = dc.figures(dc.read_values(log_text(changes)), AREAS)
    assert found["hold_1_slew_ratio"] == pytest.approx(1.8)
    assert found["tgdly4_1_slew_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("slew", [(70.0, 50.0), (50.0, 70.0)])
@pytest.mark.parametrize("reference", [(40.0, 35.0), (35.0, 40.0)])
def test_slew_ratio_takes_the_slower_edge_of_each_cell(slew, reference):
    assert dc.slew_ratio({"c23p4f": slew}, {"c23p4f": reference}) == pytest.approx(70.0 / 40.0)


def test_slew_ratio_needs_the_same_loads():
    with pytest.raises(BenchError, match="c300f"):
        dc.slew_ratio({"c23p4f": (1.0, 1.0)}, {"c300f": (1.0, 1.0)})


# just past each locked limit

@pytest.mark.parametrize("cell", ["hold_1", "tgdly4_1"])
@pytest.mark.parametrize("ratio, inside", [(1.1501, False), (1.1499, True)])
@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_rise_fall_just_past_the_limit(cell, ratio, inside, slow_edge):
    found = dc.figures(dc.read_values(log_text({f"{cell}_c23p4f_{slow_edge}_delay_ps": 100.0 * ratio})), AREAS)
    assert found[f"{cell}_rise_fall"] == pytest.approx(ratio, rel=1e-9)
    assert within(f"{cell}_rise_fall", found[f"{cell}_rise_fall"]) is inside


@pytest.mark.parametrize("cell", ["hold_1", "tgdly4_1"])
@pytest.mark.parametrize("ratio, inside", [(1.5001, False), (1.4999, True)])
@pytest.mark.parametrize("load", dc.SLEW_LOADS)
def test_slew_ratio_just_past_the_limit(cell, ratio, inside, load):
    found = dc.figures(dc.read_values(log_text({f"{cell}_{load}_fall_slew_ps": 50.0 * ratio})), AREAS)
    assert found[f"{cell}_slew_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert within(f"{cell}_slew_ratio", found[f"{cell}_slew_ratio"]) is inside


@pytest.mark.parametrize("ratio, inside", [(1.4999, False), (1.5001, True)])
def test_area_ratio_just_past_the_limit(ratio, inside):
    # the kit cell: 100 ps over 16 um2; thadl_hold_1 over 20 um2 needs 125 ps for a ratio of 1
    found = dc.figures(dc.read_values(log_text({"hold_1_copy_rise_delay_ps": 125.0 * ratio,
                                                "hold_1_copy_fall_delay_ps": 125.0 * ratio + 1})), AREAS)
    assert found["hold_1_area_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert within("hold_1_area_ratio", found["hold_1_area_ratio"]) is inside


def test_every_locked_row_of_the_bench_is_computed():
    wanted = {row["figure"].split(".", 1)[1] for row in LIMITS if row.get("figure", "").startswith("delay_cells.")}
    assert wanted == set(dc.figures(dc.read_values(log_text()), AREAS))


# missing or garbled input

def test_missing_measure_line_is_named():
    text = log_text(drop={"hold_1_c23p4f_fall_delay_ps"})
    with pytest.raises(BenchError, match="no line 'hold_1_c23p4f_fall_delay_ps = number'"):
        dc.figures(dc.read_values(text), AREAS)


@pytest.mark.parametrize("word", ["", "abc", "nan", "1.2.3"])
def test_value_that_is_not_a_number_is_named(word):
    text = log_text() + f"tgdly4_1_c300f_rise_slew_ps = {word}\n"
    with pytest.raises(BenchError, match="tgdly4_1_c300f_rise_slew_ps is .*not a number"):
        dc.read_values(text)


def test_value_printed_twice_differently_fails():
    with pytest.raises(BenchError, match="hold_1_copy_rise_delay_ps is printed twice"):
        dc.read_values(log_text() + "hold_1_copy_rise_delay_ps = 99\n")


def test_negative_delay_fails():
    with pytest.raises(BenchError, match="dlygate4sd3_1_copy_fall_delay_ps is -3"):
        dc.figures(dc.read_values(log_text({"dlygate4sd3_1_copy_fall_delay_ps": -3.0})), AREAS)


def test_missing_lef_file_is_named(tmp_path):
    with pytest.raises(BenchError, match="no LEF .*thadl_hold_1.lef"):
        dc.area("thadl_hold_1", tmp_path)


def test_kit_lef_needs_pdk_root():
    with pytest.raises(BenchError, match="PDK_ROOT"):
        dc.lef_path("sg13g2_dlygate4sd3_1", ".", None)


def test_kit_cell_area_from_the_kit_lef():
    # the kit must be there: without PDK_ROOT this fails, as the testbench would
    assert dc.area("sg13g2_dlygate4sd3_1", ROOT, os.environ.get("PDK_ROOT")) == pytest.approx(4.32 * 3.78)


# the post script as signoff runs it

def post_folder(tmp_path, text):
    """A project root with the two LEFs and a fake kit, and a run folder holding run.log"""
    (tmp_path / "cells" / "lef").mkdir(parents=True)
    (tmp_path / "cells" / "lef" / "thadl_hold_1.lef").write_text(lef("thadl_hold_1", "SIZE 5 BY 4 ;"))
    kit = tmp_path / "pdk" / dc.KIT_LEF
    kit.parent.mkdir(parents=True)
    kit.write_text(lef("sg13g2_dlygate4sd3_1", "SIZE 4 BY 4 ;"))
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(run), PDK_ROOT=str(tmp_path / "pdk"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "delay_cells.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)


def test_post_script_prints_the_figures(tmp_path):
    done = post_folder(tmp_path, log_text({"hold_1_c23p4f_rise_delay_ps": 110.0}))
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["hold_1_area_um2"]) == 20 and float(lines["dlygate4sd3_1_area_um2"]) == 16
    assert float(lines["hold_1_rise_fall"]) == pytest.approx(1.1)
    assert float(lines["hold_1_area_ratio"]) == pytest.approx(0.8)


def test_post_script_fails_loudly_on_a_missing_line(tmp_path):
    done = post_folder(tmp_path, log_text(drop={"tgdly4_1_c300f_fall_slew_ps"}))
    assert done.returncode != 0
    assert "error" in done.stderr and "tgdly4_1_c300f_fall_slew_ps" in done.stderr
    assert done.stdout == ""


def test_post_script_fails_without_its_run_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "delay_cells.py")], cwd=tmp_path,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode != 0 and "run.log" in done.stderr

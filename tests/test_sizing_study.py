"""Sizing study driver"""

import importlib.util
import re
from pathlib import Path

import pytest

from thadl import spice
from thadl.bench import delay_cells as dc
from thadl.bench_cells import BENCH_SETTLE_NS, CELLS
from thadl.circuits import CircuitError, load

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "study" / "sizing" / "sizing.py"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
SPEC = importlib.util.spec_from_file_location("sizing", PATH)
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)


def test_override_changes_only_the_copy():
    variant = sizing.hold_variant(0.75, (0.3, 0.6), name="thadl_hold_1_probe")
    original = load("thadl_hold_1")
    lengths = {device.name: device.l for device in variant.circuit.devices}
    assert variant.circuit.cell == "thadl_hold_1_probe"
    assert all(lengths[f"M{kind}{number}"] == 750 for kind in "NP" for number in range(2, 6))
    assert lengths["MN0"] == 130
    assert variant.sizes == {"lt": 0.75, "middle": "0.3/0.6"}
    assert original.cell == "thadl_hold_1"
    assert {device.l for device in original.devices if device.g in ("VDD", "VSS")} == {900}


def test_drawn_variant_keeps_the_description():
    variant = sizing.tgdly4_variant(name="thadl_tgdly4_1_probe")
    circuit = load("thadl_tgdly4_1")
    assert variant.circuit.columns == circuit.columns
    assert variant.sizes == {"wp0": 0.8, "wpt": 0.4}


def test_unknown_device_and_off_grid_size_fail():
    circuit = load("thadl_tgdly4_1")
    with pytest.raises(CircuitError, match="no device"):
        sizing.resized(circuit, "probe", {"MX9": {"w": 0.3}})
    with pytest.raises(CircuitError, match="off the 5 nm grid"):
        sizing.resized(circuit, "probe", {"MP0": {"w": 0.302}})
    with pytest.raises(CircuitError, match="under the least 0.13 um"):
        sizing.resized(circuit, "probe", {"MP0": {"l": 0.1}})


def test_schematic_netlist_is_the_cdl_view_as_subcircuit_calls():
    variant = sizing.tgdly4_variant(0.5, 0.3)
    lines = sizing.schematic_netlist(variant.circuit).splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == len(variant.circuit.devices)
    assert "XMP0 n0 A VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1" in devices
    assert "XMP1 n0 VSS n1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1" in devices
    assert sizing.port_order("\n".join(lines), variant.name) == ["A", "X", "VDD", "VSS"]


def test_figures_follow_the_rows():
    reference = {("copy", "rise", "delay"): 400.0, ("copy", "fall", "delay"): 380.0,
                 ("c23p4f", "rise", "delay"): 450.0, ("c23p4f", "fall", "delay"): 460.0,
                 ("c23p4f", "rise", "slew"): 110.0, ("c23p4f", "fall", "slew"): 100.0,
                 ("c300f", "rise", "slew"): 1200.0, ("c300f", "fall", "slew"): 900.0}
    cell = dict(reference)
    cell.update({("copy", "rise", "delay"): 1900.0, ("copy", "fall", "delay"): 1800.0,
                 ("c23p4f", "rise", "delay"): 2000.0, ("c23p4f", "fall", "delay"): 2100.0,
                 ("c23p4f", "fall", "slew"): 165.0})
    found = sizing.figures(cell, 40.0, reference, 16.0)
    assert found["area_ratio"] == pytest.approx((1800 / 40) / (380 / 16))
    assert found["slew_ratio"] == pytest.approx(1.5)
    assert found["rise_fall"] == pytest.approx(1.05)
    rows = {("thadl_hold_1", "slew_ratio"): ("hold_slew_ratio", None, 1.4),
            ("thadl_hold_1", "area_ratio"): ("hold_area_ratio", 1.5, None)}
    assert sizing.misses("thadl_hold_1", found, rows) == ["hold_slew_ratio"]


def test_corners_and_rows_come_from_the_limits():
    corners = sizing.corners()
    assert corners["typ_1p20V_25C"] == ("tt", 1.2, 25.0)
    rows = sizing.delay_rows()
    assert rows["thadl_hold_1", "area_ratio"][0] == "hold_area_ratio"
    assert len(rows) == 5


def test_unsettled_output_fails(tmp_path):
    lines = []
    for load in sizing.LOADS:
        for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew"):
            lines.append(f"{load}_{name} = 1.0e-10")
        lines.append(f"{load}_at_fall = 1.2")
        lines.append(f"{load}_at_end = 0.0")
    (tmp_path / "ngspice.log").write_text("\n".join(lines) + "\n")
    assert sizing.read_log(tmp_path, 1.2)["copy", "rise", "delay"] == pytest.approx(100.0)
    (tmp_path / "ngspice.log").write_text("\n".join(lines).replace("c300f_at_fall = 1.2",
                                                                   "c300f_at_fall = 1.0") + "\n")
    with pytest.raises(sizing.StudyError, match="not settled"):
        sizing.read_log(tmp_path, 1.2)
    (tmp_path / "ngspice.log").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(sizing.StudyError, match="found nothing"):
        sizing.read_log(tmp_path, 1.2)


def test_failed_deck_stops_the_run(tmp_path):
    good = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.end\n"
    variant = sizing.kit_variant(sizing.REFERENCE)
    jobs = []
    for number, text in enumerate([good.replace("R2 b 0 1k", "R2 b 0")] + [good] * 12):
        deck = tmp_path / f"deck{number}.sp"
        deck.write_text(text)
        jobs.append(sizing.Job(variant, f"run{number}", deck, tmp_path / f"run{number}", {}))
    with pytest.raises(sizing.spice.SpiceError, match="ignored!"):
        sizing.run_jobs(jobs)
    assert not (tmp_path / "run12").exists()


def test_bench_is_that_of_the_sign_off_deck():
    text = (ROOT / "benches" / "delay_cells.sp").read_text()
    params = dict(re.findall(r"^\.param (\w+) = (.+)$", text, re.M))

    def number(word):
        return float(word[:-1]) * SCALE[word[-1]]

    assert params["ramp"] == "{96.6p / 0.6}"
    assert sizing.RAMP == pytest.approx(96.6e-12 / 0.6)
    assert number(params["t_rise"]) == pytest.approx(sizing.T_RISE)
    step = re.search(r"^\.tran (\S+)", text, re.M)[1]
    assert number(step) == pytest.approx(sizing.STEP)

    # the study gives its variants at least the windows that the bench gives any cell
    assert params["t_fall"] == "{t_rise + ramp + settle_rise}"
    assert params["t_stop"] == "{t_fall + ramp + settle_fall}"
    rise = max(rise for rise, _ in BENCH_SETTLE_NS.values()) * 1e-9
    fall = max(fall for _, fall in BENCH_SETTLE_NS.values()) * 1e-9
    print(f"study windows {(sizing.T_FALL - sizing.T_RISE - sizing.RAMP) * 1e9:.3f} and "
          f"{(sizing.T_STOP - sizing.T_FALL - sizing.RAMP) * 1e9:.3f} ns, the bench's longest {rise * 1e9:g} and {fall * 1e9:g} ns")
    assert sizing.T_FALL - sizing.T_RISE - sizing.RAMP >= rise - 1e-15
    assert spice.stop_time(sizing.T_FALL + sizing.RAMP, sizing.T_STOP, sizing.STEP) - sizing.T_FALL - sizing.RAMP >= fall - 1e-15
    for short in CELLS:
        cell = dc.cell_text(short)
        found = {}
        for line, net, word in re.findall(r"^C\w+ (x\d*)_(\w+) 0 (\S+)$", cell, re.M):
            found.setdefault(line, {})[net] = number(word)
        print(short, "lines", sorted(found))
        assert found
        for line, loads in found.items():
            assert loads == pytest.approx({load: value for load, value in sizing.LOADS.items() if value})
            assert re.search(rf"^X\w+ .*\b{line}_{sizing.COPY}\b.* {CELLS[short]}$", cell, re.M)
    assert tuple(sizing.LOADS) == dc.LOADS

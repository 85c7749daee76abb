"""The dlypair_skew bench: its post script, its deck's wiring, and its delays beside the Liberty"""

import re
import tomllib
from pathlib import Path

import pytest

from thadl import spice
from thadl.bench import BenchError, subckt_ports
from thadl.bench import dlypair_skew as skew
from thadl.circuits import load
from thadl.corners import corner, corners
from thadl.liberty import parse, read

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dlypair_skew.sp"
CELL = "thadl_dlypair_1"
LIMITS = tomllib.loads((ROOT / "signoff" / "thadl.limits.toml").read_text())["spec"]
CONFIG = tomllib.loads((ROOT / "signoff" / "thadl.toml").read_text())
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
BUILT = ROOT / "build" / "bench_skew" / "spec" / "dlypair_skew"
TYPICAL = "typ_1p20V_25C"


def delays(rise=(336.0, 336.0), fall=(332.0, 332.0)):
    """{(line, edge): ps} from (line 1, line 2) of each edge."""
    return {(line, edge): pair[line - 1] for edge, pair in (("rise", rise), ("fall", fall)) for line in skew.LINES}


def values_text(found=None, drop=(), extra=()):
    """The deck's values file as ngspice's print writes it."""
    found = delays() if found is None else found
    lines = [f"{skew.delay_name(line, edge)} = {found[(line, edge)]:.12e}"
             for edge in skew.EDGES for line in skew.LINES if skew.delay_name(line, edge) not in drop]
    return "\n".join([*lines, *extra]) + "\n"


def printed(found):
    """{name: number} of the post script's lines for the given delays."""
    return {name: float(word) for name, word in (line.split(" = ") for line in skew.report(found))}


def locked_max(name):
    row, = [row for row in LIMITS if row["name"] == name]
    return row["max"]


# reading the deck's values

def test_values_file_is_read():
    found = delays(rise=(336.6975, 336.7012), fall=(331.7021, 331.6990))
    assert skew.read_delays(values_text(found)) == found


@pytest.mark.parametrize("name", skew.NAMES)
def test_missing_value_fails_and_is_named(name):
    with pytest.raises(BenchError, match=f"has no {name}"):
        skew.read_delays(values_text(drop=(name,)))


def test_empty_values_file_fails():
    with pytest.raises(BenchError, match="did a measure fail"):
        skew.read_delays("")


@pytest.mark.parametrize("line, words", [
    ("line1_rise_delay_ps 336.7", "not 'name = number'"),
    ("Error: measure found trig(TARG) : out of interval", "not 'name = number'"),
    ("line1_rise_delay_ps = 336.7 ps", "not 'name = number'"),
    ("line3_rise_delay_ps = 336.7", "not a value of the bench"),
])
def test_garbled_line_fails(line, words):
    with pytest.raises(BenchError, match=words):
        skew.read_delays(values_text(extra=(line,)))


@pytest.mark.parametrize("word", ["nan", "inf", "3.3e-10x", "336,7", "-"])
def test_value_that_is_not_a_number_fails(word):
    text = values_text(drop=("line2_fall_delay_ps",), extra=(f"line2_fall_delay_ps = {word}",))
    with pytest.raises(BenchError, match="line2_fall_delay_ps is .* not a number"):
        skew.read_delays(text)


@pytest.mark.parametrize("word", ["0", "-12.5"])
def test_delay_not_above_zero_fails(word):
    text = values_text(drop=("line1_fall_delay_ps",), extra=(f"line1_fall_delay_ps = {word}",))
    with pytest.raises(BenchError, match="wrong edge"):
        skew.read_delays(text)


def test_value_given_twice_fails():
    with pytest.raises(BenchError, match="given twice"):
        skew.read_delays(values_text(extra=("line1_rise_delay_ps = 336.0",)))


# skew figures

@pytest.mark.parametrize("rise", [(336.0, 338.5), (338.5, 336.0)])
def test_unequal_delays_in_either_order_give_the_same_skew(rise):
    found = skew.figures(delays(rise=rise))
    assert found["skew_ps"] == pytest.approx(2.5)
    assert found["rise_skew_ps"] == pytest.approx(rise[0] - rise[1])
    assert found["fall_skew_ps"] == 0


@pytest.mark.parametrize("rise, fall, larger", [
    ((336.0, 339.0), (332.0, 333.0), "rise"),
    ((336.0, 337.0), (332.0, 335.0), "fall"),
    ((339.0, 336.0), (333.0, 332.0), "rise"),
    ((337.0, 336.0), (335.0, 332.0), "fall"),
    ((339.0, 336.0), (332.0, 333.0), "rise"),
    ((336.0, 337.0), (335.0, 332.0), "fall"),
])
def test_larger_edge_is_picked_in_either_order_and_sign(rise, fall, larger):
    found = skew.figures(delays(rise=rise, fall=fall))
    assert found["skew_ps"] == pytest.approx(3.0)
    assert abs(found[f"{larger}_skew_ps"]) == pytest.approx(3.0)


def test_signed_skew_is_line_1_less_line_2_and_delays_keep_their_names():
    found = skew.figures(delays(rise=(340.0, 336.0), fall=(331.0, 333.0)))
    assert found == {"skew_ps": 4.0, "rise_skew_ps": 4.0, "fall_skew_ps": -2.0,
                     "line1_rise_delay_ps": 340.0, "line1_fall_delay_ps": 331.0,
                     "line2_rise_delay_ps": 336.0, "line2_fall_delay_ps": 333.0}


@pytest.mark.parametrize("line2, inside", [(338.0001, False), (338.0, True), (337.9999, True)])
def test_skew_just_past_the_locked_limit(line2, inside):
    found = printed(delays(rise=(336.0, line2)))
    print(found["skew_ps"])
    assert (found["skew_ps"] <= locked_max("dlypair_skew")) is inside


def test_judged_skew_is_rounded_up_and_the_rest_to_nearest():
    found = printed(delays(rise=(336.0, 337.2341), fall=(332.0, 332.0004)))
    assert found["skew_ps"] == 1.235
    assert found["rise_skew_ps"] == -1.234 and found["fall_skew_ps"] == -0.0


def test_equal_lines_print_a_skew_of_zero():
    assert printed(delays())["skew_ps"] == 0.0
    assert skew.report(delays())[0] == "skew_ps = 0.000"


def test_both_locked_rows_read_the_printed_skew():
    rows = {row["name"]: row for row in LIMITS if row["figure"].startswith("dlypair_skew.")}
    assert sorted(rows) == ["dlypair_random_skew", "dlypair_skew"]
    assert {row["figure"] for row in rows.values()} == {"dlypair_skew.skew_ps"}
    assert "skew_ps" in skew.FIGURES


def test_report_is_read_back():
    found = delays(rise=(340.0, 336.0), fall=(331.0, 333.0))
    text = "\n".join(["Doing analysis at TEMP = 25.000000", *skew.report(found)])
    assert skew.read_report(text) == skew.figures(found)


def test_report_without_a_figure_fails():
    text = "\n".join(line for line in skew.report(delays()) if not line.startswith("fall_skew_ps"))
    with pytest.raises(BenchError, match="has no fall_skew_ps"):
        skew.read_report(text)


# post script

def test_post_script_prints_every_figure(tmp_path, capsys):
    (tmp_path / skew.VALUES).write_text(values_text(delays(rise=(340.0, 336.0))))
    assert skew.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines() == skew.report(delays(rise=(340.0, 336.0)))


def test_post_script_fails_without_the_values_file(tmp_path, capsys):
    assert skew.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    captured = capsys.readouterr()
    assert "wrote no" in captured.err and captured.out == ""


def test_post_script_fails_on_a_garbled_values_file(tmp_path, capsys):
    (tmp_path / skew.VALUES).write_text(values_text(drop=("line2_rise_delay_ps",)))
    assert skew.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    captured = capsys.readouterr()
    assert "line2_rise_delay_ps" in captured.err and captured.out == ""


def test_post_script_fails_without_its_run_folder(capsys):
    assert skew.main({}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# deck and configuration

def deck_instances():
    """{name: (cell or None, nets, value)} of the deck's X and C lines."""
    found = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found[words[0]] = (words[-1], words[1:-1], None)
        elif words and words[0][0] in "Cc":
            found[words[0]] = (None, words[1:3], words[3])
    return found


def test_deck_drives_both_lines_from_one_source_with_equal_loads():
    found = deck_instances()
    pairs = [entry for entry in found.values() if entry[0] == CELL]
    assert len(pairs) == 1
    pins = dict(zip(load(CELL).ports, pairs[0][1]))
    assert pins == {"A1": "a", "A2": "a", "X1": "x1", "X2": "x2", "VDD": "vdd", "VSS": "0"}
    capacitors = sorted(entry[1:] for entry in found.values() if entry[0] is None)
    assert capacitors == [(["x1", "0"], "23.4f"), (["x2", "0"], "23.4f")]
    assert skew.LOAD_PF == pytest.approx(23.4e-3)


def test_deck_ramp_is_the_liberty_point():
    text = DECK.read_text()
    assert ".param ramp = {96.6p / 0.6}" in text
    assert skew.RAMP_NS == pytest.approx(0.0966)


def test_deck_writes_every_value_that_the_post_script_reads():
    text = DECK.read_text()
    written, = re.findall(rf"^print (.*) > {re.escape(skew.VALUES)}$", text, re.M)
    assert sorted(written.split()) == sorted(skew.NAMES)
    assert re.findall(r"^foreach edge (.*)$", text, re.M) == [" ".join(skew.EDGES)]
    assert re.findall(r"^\s*foreach line (.*)$", text, re.M) == [" ".join(map(str, skew.LINES))] * 2


def test_deck_holds_no_models_or_cells_of_its_own():
    text = DECK.read_text().lower()
    assert not re.search(r"^\s*\.(include|lib|subckt)\b", text, re.M)


def test_signoff_runs_the_deck_and_then_the_post_script():
    bench, = [entry for entry in CONFIG["bench"] if entry["name"] == "dlypair_skew"]
    assert bench["deck"] == "benches/dlypair_skew.sp"
    assert bench["post"] == "python3 benches/dlypair_skew.py"
    assert "may_fail" not in bench


def test_skew_values_are_compared_with_the_committed_ones():
    pairs = [(entry["committed"], entry["built"]) for entry in CONFIG["rebuilt"]]
    assert ("cells/bench/dlypair_skew.csv", "build/bench_skew/spec/values.csv") in pairs


def test_extracted_pair_has_the_ports_that_the_deck_wires():
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; run make library first"
    ports = subckt_ports(EXTRACTED.read_text(), CELL, str(EXTRACTED))
    print(ports)
    assert list(ports) == load(CELL).ports


# Liberty beside the bench

def liberty(arcs, pins=(("X1", "A1"), ("X2", "A2"))):
    """A Liberty text of the pair with one value at every point of each made-up 2 x 2 table."""
    def group(kind, value):
        rows = ", ".join(f'"{value:g}, {value:g}"' for _ in range(2))
        return f"{kind} (delay_template) {{ index_1 (\"0.0186, 0.174\"); index_2 (\"0.001, 0.039\"); values ({rows}); }}"
    text = [f"library (made_up) {{ cell ({CELL}) {{"]
    for line, (output, related) in enumerate(pins, 1):
        tables = " ".join(group(f"cell_{edge}", arcs[(line, edge)] / 1e3) for edge in skew.EDGES)
        text.append(f"pin ({output}) {{ direction : output; timing () {{ related_pin : \"{related}\"; {tables} }} }}")
    return "\n".join([*text, "} }"])


def test_interpolation_by_hand():
    first, second = [0.0186, 0.174], [0.001, 0.039]
    rows = [[0.2, 0.3], [0.4, 0.7]]
    # input transition 0.0966 lies 0.078 / 0.1554 = 0.501931 of the way, load 0.0234 lies
    # 0.0224 / 0.038 = 0.589474 of the way: 0.2 + 0.1 x 0.589474 = 0.258947 at the first
    # transition, 0.4 + 0.3 x 0.589474 = 0.576842 at the second, 0.258947 + 0.317895 x 0.501931
    assert skew.interpolate(first, second, rows, 0.0966, 0.0234) == pytest.approx(0.418509, rel=1e-5)
    assert skew.interpolate(first, second, rows, 0.174, 0.001) == pytest.approx(0.4)


@pytest.mark.parametrize("x, y", [(0.01, 0.0234), (0.0966, 0.04)])
def test_interpolation_outside_the_index_fails(x, y):
    with pytest.raises(BenchError, match="outside the table's index"):
        skew.interpolate([0.0186, 0.174], [0.001, 0.039], [[1, 1], [1, 1]], x, y)


def test_arcs_are_read_by_related_pin():
    arcs = delays(rise=(336.0, 337.0), fall=(331.0, 330.0))
    assert skew.arc_delays(parse(liberty(arcs)), CELL) == pytest.approx(arcs)


def test_arc_from_the_other_line_is_not_taken():
    # X1 timed from A2 is no arc of line 1
    arcs = delays()
    with pytest.raises(BenchError, match="pin X1 has 0 timing groups from A1"):
        skew.arc_delays(parse(liberty(arcs, pins=(("X1", "A2"), ("X2", "A1")))), CELL)


@pytest.mark.parametrize("error, inside", [(1.001, False), (0.999, True), (-1.001, False), (-0.999, True)])
@pytest.mark.parametrize("line, edge", [(1, "rise"), (2, "fall")])
def test_delay_just_past_the_liberty_tolerance(error, inside, line, edge):
    arcs = delays(rise=(336.7, 336.7), fall=(331.7, 331.7))
    found = dict(arcs)
    found[(line, edge)] += error
    faults = skew.liberty_faults(found, arcs)
    print(faults)
    assert (faults == []) is inside
    assert skew.LIBERTY_TOLERANCE_PS == 1.0


@pytest.mark.parametrize("line", skew.LINES)
def test_swapped_edge_is_caught(line):
    arcs = delays(rise=(336.7, 336.7), fall=(331.7, 331.7))
    found = dict(arcs)
    found[(line, "rise")], found[(line, "fall")] = arcs[(line, "fall")], arcs[(line, "rise")]
    assert len(skew.liberty_faults(found, arcs)) == 2


@pytest.mark.parametrize("gap, inside", [(2.001, True), (2.0, False), (1.999, False)])
def test_arcs_too_close_to_tell_the_edges_apart_fail(gap, inside):
    arcs = delays(rise=(330.0 + gap, 330.0 + gap), fall=(330.0, 330.0))
    faults = skew.liberty_faults(arcs, arcs)
    print(faults)
    assert (faults == []) is inside


# The runs of make library: each line's delay at each corner, as the post script printed it, lies
# on its own arc of the Liberty that the same build characterised.

@pytest.mark.parametrize("name", list(corners()))
def test_delays_of_make_library_lie_on_their_own_arcs(name):
    report = BUILT / name / "post.log"
    library = ROOT / "build" / "lib" / f"thadl_{name}.lib"
    for path in (report, library):
        assert path.is_file(), f"no {path}; run make library first"
    found = skew.read_report(report.read_text(), str(report))
    delays = {(line, edge): found[skew.delay_name(line, edge)] for line in skew.LINES for edge in skew.EDGES}
    arcs = skew.arc_delays(read(library), CELL)
    print(name, delays, arcs)
    assert skew.liberty_faults(delays, arcs) == []


# a small case of its own: a heavier X2 must make line 2 the slower one on both edges

def standalone(name, extra=()):
    """The deck with the models of a corner and the extracted netlist, as signoff would run it."""
    lines = DECK.read_text().splitlines()
    return "\n".join([lines[0], *corner(name).header(), ".include cells.spice", *extra, *lines[1:]]) + "\n"


def test_heavier_second_line_is_the_slower_one_in_ngspice(tmp_path):
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; run make library first"
    deck = tmp_path / "dlypair_skew.sp"
    deck.write_text(standalone(TYPICAL, ["Cextra x2 0 23.4f"]))
    folder = spice.run(deck, tmp_path / "run", {"cells.spice": EXTRACTED.read_text()})
    found = skew.figures(skew.read_delays((folder / skew.VALUES).read_text()))
    print(found)
    assert found["rise_skew_ps"] < -10 and found["fall_skew_ps"] < -10
    assert found["skew_ps"] == max(-found["rise_skew_ps"], -found["fall_skew_ps"])

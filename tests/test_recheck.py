"""z3 re-check of drawn shapes"""

import pytest

from thadl.circuits import load
from thadl.layout.draw import Drawing, draw
from thadl.layout.place import place
from thadl.layout.recheck import RecheckError, recheck
from thadl.layout.row import columns_of


def two_wires(row, space):
    drawing = Drawing("pair", 2000, 3780)
    drawing.add("Metal1", 0, 1000, 300, 1400, "left")
    drawing.add("Metal1", 300 + space, 1000, 600 + space, 1400, "right")
    return drawing


def test_spacing_one_step_under_the_rule_fails(row):
    space = row.rules["M1.b"] - row.rules["grid"]
    print("Metal1 wires", space, "nm apart")
    with pytest.raises(RecheckError, match=r"M1\.b"):
        recheck(two_wires(row, space), row.rules)


def test_spacing_at_the_rule_passes(row):
    result = recheck(two_wires(row, row.rules["M1.b"]), row.rules)
    print("unsat over", result["checks"], "checks")


def test_short_between_nets_fails(row):
    with pytest.raises(RecheckError, match="short"):
        recheck(two_wires(row, 0), row.rules)


def test_undecided_answer_fails(row):
    circuit = load("thadl_tgdly4_1")
    columns = columns_of(circuit, row)
    drawing = draw(circuit.cell, columns, place(columns, row, True, 1.0), row, circuit.ports, True)
    with pytest.raises(RecheckError, match="undecided"):
        recheck(drawing, row.rules, rlimit=1000)


def test_split_net_is_an_open(row):
    drawing = Drawing("open", 2000, 3780)
    drawing.add("Metal1", 0, 1000, 300, 1400, "net")
    drawing.add("Metal1", 800, 1000, 1100, 1400, "net")
    with pytest.raises(RecheckError, match="open: net net"):
        recheck(drawing, row.rules)


def two_rails(straps):
    """Two VSS rails of a double-height cell, joined by the rows above, with straps down from them."""
    drawing = Drawing("rails", 2000, 7560)
    bottom = drawing.add("Metal1", 0, -220, 2000, 220, "VSS")
    top = drawing.add("Metal1", 0, 7340, 2000, 7780, "VSS")
    for y0, y1 in straps:
        drawing.add("Metal1", 500, y0, 700, y1, "VSS")
    return drawing, [bottom, top]


def test_rails_of_one_net_are_joined(row):
    drawing, rails = two_rails([(0, 1000), (6500, 7500)])
    drawing.rails = rails
    recheck(drawing, row.rules)


def test_rails_that_are_not_rails_are_an_open(row):
    drawing, _ = two_rails([(0, 1000), (6500, 7500)])
    with pytest.raises(RecheckError, match="open: net VSS"):
        recheck(drawing, row.rules)


def test_piece_on_neither_rail_is_an_open(row):
    drawing, rails = two_rails([(0, 1000), (3000, 4000)])
    drawing.rails = rails
    with pytest.raises(RecheckError, match="open: net VSS"):
        recheck(drawing, row.rules)


def test_effort_is_the_solver_own(row):
    first = recheck(two_wires(row, row.rules["M1.b"]), row.rules)
    second = recheck(two_wires(row, row.rules["M1.b"]), row.rules)
    print("rlimit spent", first["spent"], second["spent"])
    assert 0 < first["spent"] == second["spent"] < first["rlimit"]

"""CP-SAT placement"""

import math
from dataclasses import replace

import pytest

from thadl.circuits import load
from thadl.layout.draw import draw
from thadl.layout.place import SolveError, place
from thadl.layout.row import columns_of

STEP = 0.0001


def tgdly4_columns(row):
    return columns_of(load("thadl_tgdly4_1"), row)


def test_fitting_cell_is_optimal(row):
    placement = place(tgdly4_columns(row), row, True, 1.0)
    print("order", placement.order, "width", placement.width, "effort", placement.effort)
    assert placement.order == ["input", "tg1", "tg2", "tg3", "tg4", "output"]
    assert placement.shared == [True, True, True, True, False]
    assert set(placement.tracks) == {"A", "n4"}


def test_limit_one_step_short_fails(row):
    columns = tgdly4_columns(row)
    needed = place(columns, row, True, 1.0).effort["deterministic_time"]

    # find the least passing limit on the step grid; the one below it must fail the build
    limit = max(STEP, (math.floor(needed / STEP) - 3) * STEP)
    failures = []
    while True:
        try:
            place(columns, row, True, limit)
            break
        except SolveError as error:
            failures.append((limit, str(error)))
            limit += STEP
    print(f"solve needs {needed:.6f}; least passing limit {limit:.4f}")
    assert failures, "the scan started at a passing limit"
    short, message = failures[-1]
    assert abs(limit - short - STEP) < STEP / 10
    print(f"limit {short:.4f}: {message}")
    assert "not OPTIMAL" in message


def test_column_too_tall_names_its_cause(row):
    circuit = load("thadl_tgdly4_1")
    output = circuit.columns[-1]
    wide = replace(output.nmos, w=row.n_room() + row.rules["grid"])
    circuit.columns[-1] = replace(output, nmos=wide)
    print("output NMOS widened to", wide.w, "nm against a room of", row.n_room())
    with pytest.raises(SolveError, match="INFEASIBLE.*column output fits the row"):
        place(columns_of(circuit, row), row, True, 1.0)


def test_column_at_the_room_fits(row):
    circuit = load("thadl_tgdly4_1")
    output = circuit.columns[-1]
    circuit.columns[-1] = replace(output, nmos=replace(output.nmos, w=row.n_room()))
    assert place(columns_of(circuit, row), row, True, 1.0).width > 0


def test_drawing_keeps_the_width_that_was_solved(row):

    for cell in ("thadl_tgdly4_1", "thadl_hold_1"):
        circuit = load(cell)
        columns = columns_of(circuit, row)
        placement = place(columns, row, True, 1.0)
        drawing = draw(cell, columns, placement, row, circuit.ports, True)
        print(cell, "solved", placement.width, "drawn", drawing.content)
        assert drawing.content == placement.width

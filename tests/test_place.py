"""CP-SAT placement"""

import copy
import math
from dataclasses import replace
from itertools import permutations, product

import pytest

from thadl.circuits import Circuit, Column, Device, cells, load
from thadl.layout.draw import draw
from thadl.layout.place import SolveError, can_share, fixed_width, place, share_saving, side_pins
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


def widened(cell, name, row, nmos=None, pmos=None):
    circuit = load(cell)
    for number, column in enumerate(circuit.columns):
        if column.name == name:
            circuit.columns[number] = replace(
                column, nmos=replace(column.nmos, w=nmos or column.nmos.w),
                pmos=replace(column.pmos, w=pmos or column.pmos.w))
    return circuit


def test_column_too_tall_names_its_cause(row):
    height = row.n_room(clear=True) + row.rules["grid"]
    print("output NMOS widened to", height, "nm against a clear room of", row.n_room(clear=True))
    circuit = widened("thadl_tgdly4_1", "output", row, nmos=height)
    with pytest.raises(SolveError, match="INFEASIBLE.*column output fits the row"):
        place(columns_of(circuit, row), row, True, 1.0)


def test_pmos_too_tall_names_its_cause(row):
    height = row.p_room(clear=True) + row.rules["grid"]
    circuit = widened("thadl_tgdly4_1", "output", row, pmos=height)
    with pytest.raises(SolveError, match="INFEASIBLE.*column output fits the row"):
        place(columns_of(circuit, row), row, True, 1.0)


def test_column_at_the_clear_room_fits(row):
    circuit = widened("thadl_tgdly4_1", "output", row,
                      nmos=row.n_room(clear=True), pmos=row.p_room(clear=True))
    assert place(columns_of(circuit, row), row, True, 1.0).width > 0


def test_wide_column_right_of_the_bars_fits(row):
    height = row.n_room() + row.rules["grid"]
    circuit = widened("thadl_hold_1", "middle", row, nmos=height)
    placement = place(columns_of(circuit, row), row, True, 1.0)
    print("order with a wide middle column:", placement.order)
    assert placement.order.index("middle") > placement.order.index("tg4")


def test_wide_column_never_stands_over_the_bars(row):
    # the driver must sit left of the TGs to reach tg1 on the one track, so one step past
    # the barred room leaves no placement
    height = row.n_room() + row.rules["grid"]
    circuit = widened("thadl_hold_1", "driver", row, nmos=height)
    with pytest.raises(SolveError, match="INFEASIBLE"):
        place(columns_of(circuit, row), row, True, 1.0)


def test_column_at_the_barred_room_may_stay_left(row):
    circuit = widened("thadl_tgdly4_1", "input", row, nmos=row.n_room(), pmos=row.p_room())
    placement = place(columns_of(circuit, row), row, True, 1.0)
    print("order with the input at the barred room:", placement.order)
    assert placement.order.index("input") < placement.order.index("tg1")


def test_cell_without_ties_has_clear_room_everywhere(row):
    circuit = load("thadl_hold_1")
    circuit.columns = [column for column in circuit.columns if not column.name.startswith("tg")]
    columns = columns_of(circuit, row)
    assert all(column.kind == "gate" for column in columns)
    placement = place(columns, row, False, 1.0)
    print("order without ties:", placement.order)
    assert placement.width > 0


def test_drawing_keeps_the_width_that_was_solved(row):

    for cell in ("thadl_tgdly4_1", "thadl_hold_1"):
        circuit = load(cell)
        columns = columns_of(circuit, row)
        placement = place(columns, row, True, 1.0)
        drawing = draw(cell, columns, placement, row, circuit.ports, True)
        print(cell, "solved", placement.width, "drawn", drawing.content)
        assert drawing.content == placement.width


# width first, then wire

def inverter(name, gate, out):
    return Column(name, Device(f"MN_{name}", "nmos", out, gate, "VSS", "VSS", 150, 130),
                  Device(f"MP_{name}", "pmos", out, gate, "VDD", "VDD", 150, 130))


def mos_capacitor(name, net):
    return Column(name, Device(f"MN_{name}", "nmos", "VSS", net, "VSS", "VSS", 150, 130),
                  Device(f"MP_{name}", "pmos", "VDD", net, "VDD", "VDD", 150, 130))


def arrangements(columns):
    """Every order, flip and choice of shared diffusions: (order, flips, shared), routing aside."""
    for order in permutations(range(len(columns))):
        for flips in product((False, True), repeat=len(columns)):
            pairs = []
            for left, right in zip(order, order[1:]):
                right_side = 0 if flips[left] else 1
                left_side = 1 if flips[right] else 0
                pairs.append(can_share(columns[left], right_side, columns[right], left_side))
            for shared in product((False, True), repeat=len(pairs)):
                if all(can or not share for can, share in zip(pairs, shared)):
                    yield order, flips, shared


def width_of(columns, row, ties, order, shared):
    grid = row.rules["grid"]
    saved = sum(share_saving(columns[left], columns[right], row.rules) // grid
                for (left, right), share in zip(zip(order, order[1:]), shared) if share)
    return (fixed_width(columns, row, ties) // grid - saved) * grid


def wire_of(columns, order, flips, shared):
    """Summed span of every net's pins, in the placer's events."""
    pins = {}
    for position, number in enumerate(order):
        column = columns[number]
        left = 4 * position
        right = 4 * position + 2 + (2 if position < len(shared) and shared[position] else 0)
        events = (right, left) if flips[number] else (left, right)
        for side in (0, 1):
            for net, _ in side_pins(column, side):
                pins.setdefault(net, []).append(events[side])
        if column.gate is not None:
            pins.setdefault(column.gate, []).append(events[0])
    return sum(max(events) - min(events) for events in pins.values())


def coarse(row, grid):
    found = copy.copy(row)
    found.rules = {**row.rules, "grid": grid}
    return found


def test_least_width_wins_over_less_wire(row):
    # On the kit's 5 nm grid a shared diffusion saves about 100 steps, more than the wire of a
    # small cell can cost on its one track, so the case takes a grid as coarse as one shared
    # diffusion. Sharing the two capacitors then saves one step and costs two events of wire.
    circuit = Circuit("wire_against_width", ["A", "VDD", "VSS"], ["A"], [], {}, "none",
                      [mos_capacitor("load1", "n"), inverter("driver", "A", "n"), mos_capacitor("load2", "n")])
    columns = columns_of(circuit, row)
    row = coarse(row, share_saving(columns[0], columns[2], row.rules))
    ties = any(column.kind == "tied" for column in columns)

    # enumerate the least wire of every width
    least = {}
    for order, flips, shared in arrangements(columns):
        width = width_of(columns, row, ties, order, shared)
        least[width] = min(least.get(width, math.inf), wire_of(columns, order, flips, shared))
    narrowest = min(least)
    print("least wire at each width (nm: events):", dict(sorted(least.items())))
    assert least[narrowest] > min(least.values()), "the narrowest placement costs no wire, so the case tests nothing"

    placement = place(columns, row, ties, 1.0)
    print("placed", placement.order, placement.flips, placement.shared, "width", placement.width,
          "wire", placement.wire, "least width", narrowest)
    assert placement.width == narrowest

    # the enumeration counts wire as the placer does
    names = [column.name for column in columns]
    order = [names.index(name) for name in placement.order]
    assert placement.wire == wire_of(columns, order, [placement.flips[name] for name in names], placement.shared)

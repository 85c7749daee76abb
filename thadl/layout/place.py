"""Column order, flips, shared diffusion and channel tracks by CP-SAT"""

from dataclasses import dataclass

from ortools.sat.python import cp_model

from thadl.layout.row import LayoutError, shared_to_gate

RAILS = ("VSS", "VDD")
SEED = 1


class SolveError(LayoutError):
    pass


@dataclass
class Placement:
    order: list          # column names, left to right
    flips: dict          # name -> True where side b is on the left
    shared: list         # shared[k]: columns k and k+1 share a diffusion
    tracks: dict         # net -> track index, for nets routed in the channel
    width: int           # content width in nm, before rounding to the site
    wire: int            # summed span of the channel wires, in events
    effort: dict         # deterministic time, branches, conflicts, wall seconds


def side_pins(column, side_index):
    """Channel pins of one side: (net, kind) with kind full, n or p."""
    n_net, p_net = column.sides[side_index]
    if n_net == p_net and n_net not in RAILS:
        return [(n_net, "full")]
    pins = []
    if n_net not in RAILS:
        pins.append((n_net, "n"))
    if p_net not in RAILS:
        pins.append((p_net, "p"))
    return pins


def can_share(left, left_side, right, right_side):
    """Whether left's side and right's side may be one diffusion."""
    if left.sides[left_side] != right.sides[right_side]:
        return False
    if left.pad_side == "ab"[left_side] or right.pad_side == "ab"[right_side]:
        return False
    return True


def fixed_width(columns, row, ties):
    rules = row.rules
    left, right = row.ends(ties)
    body = sum(column.length + 2 * column.end(rules) for column in columns)
    return left + right + body + (len(columns) - 1) * rules["Act.b"]


def share_saving(left, right, rules):
    left_gap, right_gap = shared_to_gate(left, right, rules)
    return (left.end(rules) + right.end(rules) + rules["Act.b"]
            - left_gap - right_gap - rules["Cnt.a"])


def place(columns, row, ties, max_time):
    """Solve one cell; anything but OPTIMAL raises SolveError."""
    rules, grid = row.rules, row.rules["grid"]
    model = cp_model.CpModel()
    count = len(columns)
    names = [column.name for column in columns]
    index = range(count)
    track_count = len(row.tracks)

    # fit of each column in the row, as assumptions that name the cause
    fits, needs_clear = [], {}
    for number, column in enumerate(columns):
        fit = model.NewBoolVar(f"column {column.name} fits the row")
        if column.kind == "gate":
            barred = column.nmos.w <= row.n_room() and column.pmos.w <= row.p_room()
            clear = column.nmos.w <= row.n_room(clear=True) and column.pmos.w <= row.p_room(clear=True)
            if not clear:
                model.AddBoolOr([]).OnlyEnforceIf(fit)
            elif ties and not barred:
                needs_clear[number] = fit
        else:
            room_n = row.n_top - row.low_bar[1] - rules["Gat.d"]
            room_p = row.high_bar[0] - rules["Gat.d"] - row.p_bottom
            if column.nmos.w > room_n or column.pmos.w > room_p:
                model.AddBoolOr([]).OnlyEnforceIf(fit)
        fits.append(fit)
    model.AddAssumptions(fits)

    # order as a path through the columns
    position = [model.NewIntVar(0, count - 1, f"pos {name}") for name in names]
    flip = [model.NewBoolVar(f"flip {name}") for name in names]
    arcs, after = [], {}
    for first in index:
        start = model.NewBoolVar(f"start {names[first]}")
        arcs.append((count, first, start))
        model.Add(position[first] == 0).OnlyEnforceIf(start)
        arcs.append((first, count, model.NewBoolVar(f"end {names[first]}")))
        for second in index:
            if first == second:
                continue
            literal = model.NewBoolVar(f"{names[first]} before {names[second]}")
            arcs.append((first, second, literal))
            model.Add(position[second] == position[first] + 1).OnlyEnforceIf(literal)
            after[first, second] = literal
    if count == 1:
        arcs.append((0, 0, model.NewBoolVar("alone")))
    model.AddCircuit(arcs)

    # a wide gate column stands right of every tied column, past the ends of the poly bars
    tied = [number for number, column in enumerate(columns) if column.kind == "tied"]
    for number, fit in needs_clear.items():
        for other in tied:
            model.Add(position[number] > position[other]).OnlyEnforceIf(fit)

    # without ties a mirrored row is as good, so keep the first column left of the last
    if count > 1 and not ties:
        model.Add(position[0] < position[count - 1])

    # shared diffusion between neighbours
    share = {}
    for (first, second), literal in after.items():
        allowed = [(0, flip_a, flip_b) for flip_a in (0, 1) for flip_b in (0, 1)]
        for flip_a in (0, 1):
            for flip_b in (0, 1):
                right_side = 0 if flip_a else 1
                left_side = 1 if flip_b else 0
                if can_share(columns[first], right_side, columns[second], left_side):
                    allowed.append((1, flip_a, flip_b))
        shared = model.NewBoolVar(f"{names[first]} shares with {names[second]}")
        model.AddImplication(shared, literal)
        model.AddAllowedAssignments([shared, flip[first], flip[second]], allowed)
        share[first, second] = shared
    shares_right = []
    for first in index:
        total = model.NewBoolVar(f"{names[first]} shares right")
        model.Add(total == sum(share[first, second] for second in index if second != first))
        shares_right.append(total)

    # events along the row: left side 4p, gate 4p+1, right side 4p+2 (4p+4 when shared)
    top = 4 * count + 4
    side_event = []
    for column_index in index:
        left = model.NewIntVar(0, top, f"{names[column_index]} left event")
        right = model.NewIntVar(0, top, f"{names[column_index]} right event")
        model.Add(left == 4 * position[column_index])
        model.Add(right == 4 * position[column_index] + 2 + 2 * shares_right[column_index])
        side_a = model.NewIntVar(0, top, f"{names[column_index]} side a event")
        side_b = model.NewIntVar(0, top, f"{names[column_index]} side b event")
        model.Add(side_a == left).OnlyEnforceIf(flip[column_index].Not())
        model.Add(side_a == right).OnlyEnforceIf(flip[column_index])
        model.Add(side_b == right).OnlyEnforceIf(flip[column_index].Not())
        model.Add(side_b == left).OnlyEnforceIf(flip[column_index])
        side_event.append((side_a, side_b))

    # pins of every signal net
    pins = {}
    for column_index, column in enumerate(columns):
        for side_index in (0, 1):
            for net, kind in side_pins(column, side_index):
                pins.setdefault(net, []).append((side_event[column_index][side_index], kind))
        if column.gate is not None:
            pins.setdefault(column.gate, []).append((side_event[column_index][0], "pad"))

    low, high, routed = {}, {}, {}
    for net, net_pins in pins.items():
        low[net] = model.NewIntVar(0, top, f"{net} low")
        high[net] = model.NewIntVar(0, top, f"{net} high")
        model.AddMinEquality(low[net], [event for event, _ in net_pins])
        model.AddMaxEquality(high[net], [event for event, _ in net_pins])
        routed[net] = model.NewBoolVar(f"{net} routed")
        if any(kind == "pad" for _, kind in net_pins):
            model.Add(routed[net] == 1)
        else:
            model.Add(high[net] > low[net]).OnlyEnforceIf(routed[net])
            model.Add(high[net] == low[net]).OnlyEnforceIf(routed[net].Not())
    if track_count == 0 and pins:
        for net in pins:
            model.Add(routed[net] == 0)
    track = {net: model.NewIntVar(0, max(0, track_count - 1), f"{net} track") for net in pins}

    def inside(net, event, label):
        """True when event lies within the net's routed span."""
        above = model.NewBoolVar(f"{label} after {net} low")
        below = model.NewBoolVar(f"{label} before {net} high")
        model.Add(event >= low[net]).OnlyEnforceIf(above)
        model.Add(event < low[net]).OnlyEnforceIf(above.Not())
        model.Add(event <= high[net]).OnlyEnforceIf(below)
        model.Add(event > high[net]).OnlyEnforceIf(below.Not())
        within = model.NewBoolVar(f"{label} within {net}")
        model.AddBoolAnd([above, below, routed[net]]).OnlyEnforceIf(within)
        model.AddBoolOr([above.Not(), below.Not(), routed[net].Not()]).OnlyEnforceIf(within.Not())
        return within

    # wires on one track never overlap
    nets = list(pins)
    for first_index, first in enumerate(nets):
        for second in nets[first_index + 1:]:
            same = model.NewBoolVar(f"{first} and {second} share a track")
            model.Add(track[first] == track[second]).OnlyEnforceIf(same)
            model.Add(track[first] != track[second]).OnlyEnforceIf(same.Not())
            order = model.NewBoolVar(f"{first} left of {second}")
            model.Add(high[first] < low[second]).OnlyEnforceIf([same, routed[first], routed[second], order])
            model.Add(high[second] < low[first]).OnlyEnforceIf([same, routed[first], routed[second], order.Not()])

    # straps block the wires of other nets
    for net, net_pins in pins.items():
        for number, (event, kind) in enumerate(net_pins):
            if kind == "pad":
                continue
            for other in nets:
                if other == net:
                    continue
                within = inside(other, event, f"{net} pin {number}")
                if kind == "full":
                    model.Add(within == 0)
                    continue
                # a half strap climbs to its own track and blocks the tracks it passes
                model.Add(routed[net] == 1).OnlyEnforceIf(within)
                if kind == "n":
                    model.Add(track[other] > track[net]).OnlyEnforceIf(within)
                else:
                    model.Add(track[other] < track[net]).OnlyEnforceIf(within)

    # width first, then wire length
    saving = {}
    for (first, second), literal in share.items():
        saving[first, second] = share_saving(columns[first], columns[second], rules) // grid
    base = fixed_width(columns, row, ties) // grid
    width = model.NewIntVar(0, base, "width")
    model.Add(width == base - sum(saving[key] * share[key] for key in share))
    wire = sum(high[net] - low[net] for net in nets)
    weight = len(nets) * top + 1
    model.Minimize(width * weight + wire)

    # solve deterministically
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = max_time
    status = solver.Solve(model)
    effort = {"deterministic_time": solver.deterministic_time, "branches": solver.num_branches,
              "conflicts": solver.num_conflicts, "wall_seconds": solver.wall_time,
              "limit": max_time}
    if status == cp_model.INFEASIBLE:
        causes = [model.GetBoolVarFromProtoIndex(literal).Name()
                  for literal in solver.SufficientAssumptionsForInfeasibility()]
        cause = "; ".join(f"{name} is false" for name in causes) if causes else \
            "the channel has too few tracks for the crossings"
        raise SolveError(f"CP-SAT: INFEASIBLE ({cause})")
    if status != cp_model.OPTIMAL:
        raise SolveError(f"CP-SAT ended {solver.StatusName(status)}, not OPTIMAL, after "
                         f"{effort['deterministic_time']:.4f} of {max_time} deterministic time")

    order = sorted(index, key=lambda column_index: solver.Value(position[column_index]))
    flips = {names[column_index]: bool(solver.Value(flip[column_index])) for column_index in index}
    shared = [bool(solver.Value(share[order[k], order[k + 1]])) for k in range(count - 1)]
    tracks = {net: solver.Value(track[net]) for net in nets if solver.Value(routed[net])}
    return Placement([names[k] for k in order], flips, shared, tracks,
                     solver.Value(width) * grid, int(solver.Value(wire)), effort)

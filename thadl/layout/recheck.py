"""Independent re-check of a drawn cell by z3"""

import z3

from thadl.layout.row import LayoutError

RLIMIT = 30_000_000
SPACE = {"Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal1": "M1.b"}
WIDTH = {"Activ": "Act.a", "GatPoly": "Gat.a", "Metal1": "M1.a"}
WIRING = ("Metal1", "Cont", "GatPoly")


class RecheckError(LayoutError):
    pass


class Geometry:
    """Shapes as z3 integer coordinates, pinned to the drawn values."""

    def __init__(self, shapes):
        self.shapes = shapes
        self.facts = []
        self.boxes = []
        for number, shape in enumerate(shapes):
            box = tuple(z3.Int(f"s{number}_{axis}") for axis in ("x0", "y0", "x1", "y1"))
            self.facts += [box[0] == shape.x0, box[1] == shape.y0,
                           box[2] == shape.x1, box[3] == shape.y1]
            self.boxes.append(box)

    def gaps(self, first, second):
        a, b = self.boxes[first], self.boxes[second]
        dx = z3.If(b[0] - a[2] > a[0] - b[2], b[0] - a[2], a[0] - b[2])
        dy = z3.If(b[1] - a[3] > a[1] - b[3], b[1] - a[3], a[1] - b[3])
        return dx, dy

    def touching(self, first, second):
        dx, dy = self.gaps(first, second)
        return z3.And(dx <= 0, dy <= 0)

    def closer(self, first, second, distance):
        """Apart, but nearer than distance (Euclidean, as the deck measures)."""
        dx, dy = self.gaps(first, second)
        px = z3.If(dx > 0, dx, 0)
        py = z3.If(dy > 0, dy, 0)
        return z3.And(z3.Or(dx > 0, dy > 0), px * px + py * py < distance * distance)

    def encloses(self, outer, inner, x_margin, y_margin):
        a, b = self.boxes[outer], self.boxes[inner]
        return z3.And(a[0] <= b[0] - x_margin, a[2] >= b[2] + x_margin,
                      a[1] <= b[1] - y_margin, a[3] >= b[3] + y_margin)

    def overlap_inside(self, first, second, holder):
        """The overlap of first and second lies inside holder."""
        a, b, h = self.boxes[first], self.boxes[second], self.boxes[holder]
        x0 = z3.If(a[0] > b[0], a[0], b[0])
        x1 = z3.If(a[2] < b[2], a[2], b[2])
        y0 = z3.If(a[1] > b[1], a[1], b[1])
        y1 = z3.If(a[3] < b[3], a[3], b[3])
        return z3.And(h[0] <= x0, h[2] >= x1, h[1] <= y0, h[3] >= y1)


def violations(drawing, rules):
    """Named violation formulas; any one true is a fault."""
    shapes = drawing.shapes
    geometry = Geometry(shapes)
    found = []

    def add(name, formula):
        found.append((name, formula))

    def describe(number):
        shape = shapes[number]
        return (f"{shape.layer} {shape.net or '-'} at ({shape.x0 / 1000:.3f}, "
                f"{shape.y0 / 1000:.3f})")

    layer_of = {}
    for number, shape in enumerate(shapes):
        layer_of.setdefault(shape.layer, []).append(number)

    # grid and widths
    grid = rules["grid"]
    for number, shape in enumerate(shapes):
        box = geometry.boxes[number]
        add(f"off grid: {describe(number)}", z3.Or([value % grid != 0 for value in box]))
        if shape.layer in WIDTH:
            least = rules[WIDTH[shape.layer]]
            add(f"{WIDTH[shape.layer]}: {describe(number)}",
                z3.Or(box[2] - box[0] < least, box[3] - box[1] < least))
        if shape.layer == "Cont":
            add(f"Cnt.a: {describe(number)}",
                z3.Or(box[2] - box[0] != rules["Cnt.a"], box[3] - box[1] != rules["Cnt.a"]))

    # spacing and shorts on one layer
    for layer, rule in SPACE.items():
        members = layer_of.get(layer, [])
        for position, first in enumerate(members):
            for second in members[position + 1:]:
                add(f"{rule}: {describe(first)} and {describe(second)}",
                    geometry.closer(first, second, rules[rule]))
                if shapes[first].net != shapes[second].net:
                    add(f"short: {describe(first)} and {describe(second)}",
                        geometry.touching(first, second))
    diffusions = layer_of.get("diffusion", [])
    for position, first in enumerate(diffusions):
        for second in diffusions[position + 1:]:
            if shapes[first].net != shapes[second].net:
                add(f"short: {describe(first)} and {describe(second)}",
                    geometry.touching(first, second))

    # poly on active only as a gate, Gat.d elsewhere
    gates = layer_of.get("gate", [])
    for poly in layer_of.get("GatPoly", []):
        for active in layer_of.get("Activ", []):
            add(f"Gat.d: {describe(poly)} and {describe(active)}",
                geometry.closer(poly, active, rules["Gat.d"]))
            inside = z3.Or([geometry.overlap_inside(poly, active, gate) for gate in gates]) if gates else False
            dx, dy = geometry.gaps(poly, active)
            add(f"poly over active outside a gate: {describe(poly)} and {describe(active)}",
                z3.And(dx < 0, dy < 0, z3.Not(inside)))
    for gate in gates:
        box = geometry.boxes[gate]
        capped = [z3.And(geometry.boxes[poly][0] <= box[0], geometry.boxes[poly][2] >= box[2],
                         geometry.boxes[poly][1] <= box[1] - rules["Gat.c"],
                         geometry.boxes[poly][3] >= box[3] + rules["Gat.c"])
                  for poly in layer_of.get("GatPoly", [])]
        add(f"Gat.c: {describe(gate)}", z3.Not(z3.Or(capped)) if capped else True)

    # contacts: landing, spacing to the other layer, Metal1 cover
    metals = layer_of.get("Metal1", [])
    polys = layer_of.get("GatPoly", [])
    actives = layer_of.get("Activ", [])
    end = rules["M1.c1"]
    for contact in layer_of.get("Cont", []):
        on_active = [geometry.encloses(active, contact, rules["Cnt.c"], rules["Cnt.c"]) for active in actives]
        on_poly = [geometry.encloses(poly, contact, rules["Cnt.d"], rules["Cnt.d"]) for poly in polys]
        add(f"Cnt.c or Cnt.d: {describe(contact)} lands on nothing",
            z3.Not(z3.Or(on_active + on_poly)))
        touches_poly = z3.Or([geometry.touching(poly, contact) for poly in polys]) if polys else False
        for active in actives:
            add(f"Cnt.e: {describe(contact)} and {describe(active)}",
                z3.And(touches_poly, geometry.closer(contact, active, rules["Cnt.e"])))
        touches_active = z3.Or([geometry.touching(active, contact) for active in actives]) if actives else False
        for poly in polys:
            add(f"Cnt.f: {describe(contact)} and {describe(poly)}",
                z3.And(touches_active, z3.Not(touches_poly), geometry.closer(contact, poly, rules["Cnt.f"])))
        covered = [z3.Or(geometry.encloses(metal, contact, end, rules["M1.c"]),
                         geometry.encloses(metal, contact, rules["M1.c"], end))
                   for metal in metals if shapes[metal].net == shapes[contact].net]
        add(f"M1.c1: {describe(contact)} has no Metal1 cover", z3.Not(z3.Or(covered)) if covered else True)
        for metal in metals:
            if shapes[metal].net != shapes[contact].net:
                add(f"short: {describe(contact)} and {describe(metal)}", geometry.touching(contact, metal))

    # Metal1 area of lone pieces
    for metal in metals:
        neighbours = [geometry.touching(metal, other) for other in metals
                      if other != metal and shapes[other].net == shapes[metal].net]
        box = geometry.boxes[metal]
        lone = z3.Not(z3.Or(neighbours)) if neighbours else True
        add(f"M1.d: {describe(metal)}", z3.And(lone, (box[2] - box[0]) * (box[3] - box[1]) < rules["M1.d"]))

    # every device terminal holds a contact of its net
    contacts = layer_of.get("Cont", [])
    for device, pin, net, region in drawing.terminals:
        number = shapes.index(region)
        held = [geometry.encloses(number, contact, 0, 0) for contact in contacts if shapes[contact].net == net]
        add(f"terminal {device.name}.{pin} ({net}) has no contact", z3.Not(z3.Or(held)) if held else True)

    # every net in one piece: a split of its shapes with no touching pair across it
    nets = sorted({shape.net for shape in shapes if shape.net and shape.layer in WIRING})
    for net in nets:
        members = [number for number, shape in enumerate(shapes)
                   if shape.net == net and (shape.layer in WIRING or shape.layer == "Activ")]
        if len(members) < 2:
            continue
        side = {number: z3.Bool(f"{net}_side_{number}") for number in members}
        rules_of_split = []
        for position, first in enumerate(members):
            for second in members[position + 1:]:
                pair = {shapes[first].layer, shapes[second].layer}
                linked = len(pair) == 1 or "Cont" in pair
                if linked:
                    rules_of_split.append(z3.Implies(geometry.touching(first, second),
                                                     side[first] == side[second]))
        # rails of one net are joined by the row above, as a VSS-VDD-VSS cell's two VSS rails are
        rails = [shapes.index(rail) for rail in drawing.rails if rail.net == net]
        rules_of_split += [side[first] == side[second] for first, second in zip(rails, rails[1:])]
        split = z3.And(rules_of_split + [z3.Or([side[number] for number in members]),
                                         z3.Or([z3.Not(side[number]) for number in members])])
        add(f"open: net {net} is in more than one piece", split)
    return geometry, found


def resource_count():
    """z3's resource count so far in this process; a solver's rlimit counts from it."""
    probe = z3.Solver()
    probe.check()
    statistics = probe.statistics()
    if "rlimit count" not in statistics.keys():
        raise RecheckError("z3 gives no rlimit count, so the re-check's effort cannot be measured")
    return statistics.get_key_value("rlimit count")


def recheck(drawing, rules, rlimit=RLIMIT):
    """Ask z3 for a violation; only unsat passes."""
    geometry, found = violations(drawing, rules)
    solver = z3.Solver()
    solver.set("rlimit", rlimit)
    flags = []
    for number, (name, formula) in enumerate(found):
        flag = z3.Bool(f"violation_{number}")
        solver.add(flag == formula)
        flags.append(flag)
    solver.add(geometry.facts)
    solver.add(z3.Or(flags))
    before = resource_count()
    answer = solver.check()
    spent = resource_count() - before
    if answer == z3.unsat:
        return {"checks": len(found), "rlimit": rlimit, "spent": spent}
    if answer == z3.unknown:
        raise RecheckError(f"z3 re-check undecided ({solver.reason_unknown()}) after "
                           f"{len(found)} checks with rlimit {rlimit}")
    model = solver.model()
    names = [found[number][0] for number, flag in enumerate(flags)
             if z3.is_true(model.eval(flag, model_completion=True))]
    raise RecheckError(f"z3 re-check found {len(names)} violation(s): " + "; ".join(names[:8]))

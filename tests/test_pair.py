"""Double-height template and the mirrored pair"""

import copy
import re

import klayout.db as db
import pytest

from thadl import build
from thadl.build import build_cell, lay_out, solve_limit
from thadl.circuits import load
from thadl.layout.draw import mirror_shape
from thadl.layout.matching import MatchingError
from thadl.layout.row import DoubleRow, LayoutError
from thadl.tech import load_template, nm
from thadl.views.lef import render, render_sites

PAIR = "thadl_dlypair_1"


@pytest.fixture(scope="module")
def pair(row):
    circuit = load(PAIR)
    _, _, drawing, site = lay_out(circuit, row, solve_limit(PAIR))
    return circuit, drawing, site


def region(drawing, layer):
    shapes = db.Region()
    for shape in drawing.on(layer):
        shapes.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    return shapes.merged()


def boxes(drawing, layer):
    return sorted((box.bottom, box.top, box.left, box.right)
                  for box in (polygon.bbox() for polygon in region(drawing, layer).each()))


def test_drawing_is_its_own_mirror_image_with_the_lines_swapped(pair, row):
    circuit, drawing, _ = pair
    swap = {**circuit.mirror.nets, **{upper: lower for lower, upper in circuit.mirror.nets.items()}}
    axis = DoubleRow(row).axis
    shapes = set(drawing.shapes)
    mirrored = {mirror_shape(shape, axis, swap) for shape in shapes}
    print(len(shapes), "shapes,", len(shapes ^ mirrored), "without a twin")
    assert mirrored == shapes


def test_twin_devices_sit_at_mirrored_places(pair, row):
    _, drawing, _ = pair
    axis = DoubleRow(row).axis
    gates = {device.name: shape for device, shape in drawing.gates}
    for name, shape in gates.items():
        if name.endswith("_1"):
            twin = gates[name[:-2] + "_2"]
            assert (twin.x0, twin.y0, twin.x1, twin.y1) == (shape.x0, 2 * axis - shape.y1, shape.x1, 2 * axis - shape.y0)
    assert len(gates) == 24


def test_rails_wells_and_taps_follow_the_template(pair):
    _, drawing, _ = pair
    double = load_template()["double"]
    width = drawing.width
    rails = sorted((nm(rail["bottom"]), nm(rail["top"]), rail["net"]) for rail in double["rail"])
    drawn = sorted((shape.y0, shape.y1, shape.net) for shape in drawing.on("Metal1")
                   if shape.x0 == 0 and shape.x1 == width)
    print("rails", drawn)
    assert drawn == rails
    beyond = nm(double["nwell"]["beyond_edge"])
    assert boxes(drawing, "NWell") == [(nm(double["nwell"]["bottom"]), nm(double["nwell"]["top"]),
                                        -beyond, width + beyond)]
    implants = sorted((nm(strip["bottom"]), nm(strip["top"]), -nm(strip["beyond_edge"]),
                       width + nm(strip["beyond_edge"])) for strip in double["psd"])
    assert boxes(drawing, "pSD") == implants
    strips = sorted((nm(tap["bottom"]), nm(tap["top"])) for tap in double["tap"])
    drawn_taps = sorted((shape.y0, shape.y1) for shape in drawing.on("Activ") if shape.x0 == 0 and shape.x1 == width)
    assert drawn_taps == strips
    assert (drawing.height, drawing.width % nm(double["site_width"])) == (nm(double["height"]), 0)


def test_each_vss_rail_is_labelled(pair):
    _, drawing, _ = pair
    labels = sorted((net, y) for net, _, y, _ in drawing.labels if net in ("VDD", "VSS"))
    print(labels)
    assert labels == [("VDD", 3780), ("VSS", 0), ("VSS", 7560)]


def test_lef_names_the_double_site(pair, row):
    circuit, drawing, site = pair
    text = render(drawing, circuit, site)
    assert "SITE thadl_DoubleSite ;" in text
    assert f"SIZE {drawing.width / 1000:g} BY 7.56 ;" in text
    vss = re.search(r"PIN VSS\n(.*?)END VSS", text, re.S)[1]
    rails = [line for line in vss.splitlines() if re.search(rf"RECT 0 \S+ {drawing.width / 1000:g} ", line)]
    print(rails)
    assert rails == ["        RECT 0 -0.22 5.28 0.22 ;", "        RECT 0 7.34 5.28 7.78 ;"]
    sites = render_sites(DoubleRow(row))
    assert "SITE thadl_DoubleSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 7.56 ;\nEND thadl_DoubleSite" in sites


@pytest.mark.parametrize("key, value", [("mirror_axis", 3.7), ("height", 7.2), ("site_width", 0.46)])
def test_template_that_is_no_mirror_image_fails(row, key, value):
    template = copy.deepcopy(load_template())
    template["double"][key] = value
    with pytest.raises(LayoutError, match="not the single row"):
        DoubleRow(row, template)


def test_template_without_double_section_fails(row):
    template = copy.deepcopy(load_template())
    del template["double"]
    with pytest.raises(LayoutError, match="no \\[double\\] section"):
        DoubleRow(row, template)


def test_gds_is_not_kept_when_the_groups_differ(row, tmp_path, monkeypatch):
    def differ(path, drawing, groups, grid):
        assert path.is_file()
        raise MatchingError("matching check: group n0_1 n0_2 differs by 10 nm on Metal1")
    monkeypatch.setattr(build, "check_groups", differ)
    # the z3 re-check takes half a minute here and is not what this test is about
    monkeypatch.setattr(build, "recheck", lambda drawing, rules, rlimit: {"checks": 0, "spent": 0, "rlimit": rlimit})
    with pytest.raises(MatchingError, match="differs by 10 nm"):
        build_cell(PAIR, row, tmp_path / "gds", tmp_path / "views", rlimit=build.RLIMIT)
    print(sorted(path.name for path in tmp_path.rglob("*")))
    assert list((tmp_path / "gds").glob("*.gds")) == []

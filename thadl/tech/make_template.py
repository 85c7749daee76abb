"""Row template from the kit's cells"""

import argparse
import collections
import os
import re
import sys
from pathlib import Path

import klayout.db as db

HEIGHT = 3.78
DOUBLE_SITE = "thadl_DoubleSite"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal1.pin": (8, 2), "pSD": (14, 0), "NWell": (31, 0)}
HERE = Path(__file__).resolve().parent


class TemplateError(Exception):
    pass


def kit_paths(pdk_root):
    base = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = {"gds": base / "gds" / "sg13g2_stdcell.gds",
             "lef": base / "lef" / "sg13g2_stdcell.lef",
             "tech_lef": base / "lef" / "sg13g2_tech.lef"}
    for kind, path in paths.items():
        if not path.is_file():
            raise TemplateError(f"kit file missing: {path} ({kind})")
    return paths


def read_site(tech_lef):
    text = tech_lef.read_text()
    match = re.search(r"SITE\s+CoreSite\b(.*?)END\s+CoreSite", text, re.S)
    if not match:
        raise TemplateError(f"no SITE CoreSite in {tech_lef}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise TemplateError(f"CoreSite has no SIZE in {tech_lef}")
    return float(size.group(1)), float(size.group(2))


def read_tracks(tech_lef):
    text = tech_lef.read_text()
    tracks = {}
    for layer in ("Metal1", "Metal2"):
        match = re.search(rf"LAYER\s+{layer}\s*\n(.*?)END\s+{layer}", text, re.S)
        if not match:
            raise TemplateError(f"no LAYER {layer} in {tech_lef}")
        body = match.group(1)
        fields = {}
        for key in ("DIRECTION", "PITCH", "OFFSET", "WIDTH"):
            found = re.search(rf"\b{key}\s+([A-Z\d.]+)\s*;", body)
            if not found:
                raise TemplateError(f"LAYER {layer} has no {key} in {tech_lef}")
            fields[key.lower()] = found.group(1)
        tracks[layer] = {"direction": fields["direction"].lower(),
                         "pitch": float(fields["pitch"]),
                         "offset": float(fields["offset"]),
                         "width": float(fields["width"])}
    return tracks


def row_cells(layout):
    """Single-height cells with a boundary, as (cell, width)."""
    boundary = layout.find_layer(189, 4)
    if boundary is None:
        raise TemplateError("kit GDS has no prBoundary (189/4) shapes")
    cells = []
    for cell in layout.each_cell():
        shapes = list(cell.shapes(boundary).each())
        if len(shapes) != 1:
            continue
        box = shapes[0].dbox
        if abs(box.bottom) < 1e-6 and abs(box.top - HEIGHT) < 1e-6 and box.left == 0:
            cells.append((cell, box.right))
    if len(cells) < 10:
        raise TemplateError(f"only {len(cells)} single-height cells found in the kit GDS")
    return cells


def boxes(cell, layout, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def common(values, what):
    """The value that most kit cells agree on."""
    counts = collections.Counter(round(value, 3) for value in values)
    if not counts:
        raise TemplateError(f"no kit cell shows {what}")
    value, count = counts.most_common(1)[0]
    if count < len(values) / 2:
        raise TemplateError(f"kit cells disagree on {what}: {dict(counts)}")
    return value


def spanning(cell_boxes, width):
    """Boxes that run across the whole cell, as rails and strips do."""
    return [box for box in cell_boxes if box.left <= 0 and box.right >= width]


def strip(cells, layout, layer, low, high, what):
    bottoms, tops, lefts = [], [], []
    for cell, width in cells:
        for box in spanning(boxes(cell, layout, layer), width):
            if low <= box.center().y <= high:
                bottoms.append(box.bottom)
                tops.append(box.top)
                lefts.append(box.left)
    return {"bottom": common(bottoms, what + " bottom"),
            "top": common(tops, what + " top"),
            "beyond_edge": round(-common(lefts, what + " left"), 3) + 0.0}


def tap_contacts(cells, layout, low, high, what):
    """Size, pitch and offset of the contacts in a tap strip, as the kit's cells draw them."""
    index = layout.find_layer(*LAYERS["Cont"])
    bottoms, sizes, steps, lefts = [], [], [], []
    for cell, _ in cells:
        row = sorted((shape.dbox for shape in cell.shapes(index).each()
                      if low <= shape.dbox.center().y <= high), key=lambda box: box.left)
        for box in row:
            bottoms.append(box.bottom)
            sizes += [round(box.width(), 3), round(box.height(), 3)]
            lefts.append(box.left)
        steps += [round(later.left - earlier.left, 3) for earlier, later in zip(row, row[1:])]
    pitch = common(steps, what + " contact pitch")
    return {"bottom": common(bottoms, what + " contact bottom"),
            "size": common(sizes, what + " contact size"),
            "pitch": pitch,
            "offset": common([round(left % pitch, 3) for left in lefts], what + " contact offset")}


def edge_keepout(cells, layout, layer):
    """Least distance of a layer's inner shapes from a cell's side."""
    least = None
    for cell, width in cells:
        for box in boxes(cell, layout, layer):
            if box.left <= 0 and box.right >= width:
                continue
            for gap in (box.left, width - box.right):
                if gap >= 0 and (least is None or gap < least):
                    least = gap
    if least is None:
        raise TemplateError(f"no inner {layer} shapes in the kit cells")
    return round(least, 3)


def build(pdk_root):
    paths = kit_paths(pdk_root)
    site = read_site(paths["lef"])
    if abs(site[1] - HEIGHT) > 1e-6:
        raise TemplateError(f"CoreSite is {site[1]} um high, not {HEIGHT}")
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    cells = row_cells(layout)
    middle = HEIGHT / 2

    # Rails come from the pin layer, where straps are not merged into them
    rails = {"VSS": strip(cells, layout, "Metal1.pin", -0.5, 0.5, "VSS rail"),
             "VDD": strip(cells, layout, "Metal1.pin", HEIGHT - 0.5, HEIGHT + 0.5, "VDD rail")}
    taps = {"ptap": strip(cells, layout, "Activ", -0.3, 0.3, "ptap strip"),
            "ntap": strip(cells, layout, "Activ", HEIGHT - 0.3, HEIGHT + 0.3, "ntap strip")}
    taps["ptap"]["contacts"] = tap_contacts(cells, layout, -0.3, 0.3, "ptap")
    taps["ntap"]["contacts"] = tap_contacts(cells, layout, HEIGHT - 0.3, HEIGHT + 0.3, "ntap")
    wells = {"nwell": strip(cells, layout, "NWell", middle, HEIGHT + 1, "NWell"),
             "psd_tap": strip(cells, layout, "pSD", -0.5, 0.5, "pSD over the ptap"),
             "psd_pmos": strip(cells, layout, "pSD", middle, HEIGHT - 0.4, "pSD over the PMOS")}
    keepout = {layer: edge_keepout(cells, layout, layer)
               for layer in ("Activ", "GatPoly", "Cont", "Metal1")}
    return {"site": site, "cells": len(cells), "rails": rails, "taps": taps,
            "wells": wells, "keepout": keepout, "tracks": read_tracks(paths["tech_lef"])}


def mirrored(value):
    """A height in the upper half of a double-height cell: the lower half's, mirrored about VDD."""
    return round(2 * HEIGHT - value, 3) + 0.0


def double(data):
    """The double-height row: the single-height row and its mirror image about the VDD rail.

    VSS runs along both outer edges and VDD along the middle, where the two halves
    share the VDD rail, the ntap strip and one NWell region.
    """
    rails, taps, wells = data["rails"], data["taps"], data["wells"]
    for what, low, high in (("VDD rail", rails["VDD"]["bottom"], rails["VDD"]["top"]),
                            ("ntap strip", taps["ntap"]["bottom"], taps["ntap"]["top"])):
        if abs((low + high) / 2 - HEIGHT) > 1e-6:
            raise TemplateError(f"the {what} ({low} to {high}) is not centred on the top edge, "
                                f"so the upper half cannot share it")
    ntap_contact = taps["ntap"]["contacts"]
    if abs(ntap_contact["bottom"] + ntap_contact["size"] / 2 - HEIGHT) > 1e-6:
        raise TemplateError("the ntap contacts are not centred on the top edge")

    def flip(box, **extra):
        return {**extra, "bottom": mirrored(box["top"]), "top": mirrored(box["bottom"]),
                **{key: box[key] for key in box if key not in ("bottom", "top", "contacts")}}

    def tap(name, box, upper=False):
        contacts = dict(box["contacts"])
        if upper:
            contacts["bottom"] = mirrored(contacts["bottom"] + contacts["size"])
            box = flip(box)
        return {"name": name, "bottom": box["bottom"], "top": box["top"], "beyond_edge": box["beyond_edge"],
                "contacts": contacts}

    nwell = wells["nwell"]
    if mirrored(nwell["top"]) > nwell["top"]:
        raise TemplateError("the NWell of the two halves would not meet across the VDD rail")
    return {"site": (data["site"][0], round(2 * HEIGHT, 3)),
            "rails": [{"net": "VSS", **rails["VSS"]}, {"net": "VDD", **rails["VDD"]},
                      flip(rails["VSS"], net="VSS")],
            "taps": [tap("ptap", taps["ptap"]), tap("ntap", taps["ntap"]), tap("ptap", taps["ptap"], True)],
            "nwell": {"bottom": nwell["bottom"], "top": mirrored(nwell["bottom"]),
                      "beyond_edge": nwell["beyond_edge"]},
            "psd": [wells["psd_tap"], wells["psd_pmos"], flip(wells["psd_pmos"]), flip(wells["psd_tap"])]}


def render_tap(lines, header, tap, name=None):
    contacts = tap["contacts"]
    lines.append(header)
    if name:
        lines.append(f"name = \"{name}\"")
    lines += [f"bottom = {tap['bottom']}", f"top = {tap['top']}",
              f"beyond_edge = {tap['beyond_edge']}", f"contact_bottom = {contacts['bottom']}",
              f"contact_size = {contacts['size']}", f"contact_pitch = {contacts['pitch']}",
              f"contact_offset = {contacts['offset']}", ""]


def render(data, generator):
    width, height = data["site"]
    lines = [f"# Generated by {generator} from the kit's sg13g2_stdcell GDS and LEF",
             f"# ({data['cells']} single-height cells read). The double-height row is the single one",
             "# and its mirror image about the VDD rail. Do not edit; run the generator.",
             "", "[single]", f"site = \"CoreSite\"", f"site_width = {width}",
             f"height = {height}", ""]
    for name, rail in data["rails"].items():
        lines += [f"[single.rail.{name}]", f"bottom = {rail['bottom']}", f"top = {rail['top']}", ""]
    for name, tap in data["taps"].items():
        render_tap(lines, f"[single.tap.{name}]", tap)
    for name, well in data["wells"].items():
        lines += [f"[single.{name}]", f"bottom = {well['bottom']}", f"top = {well['top']}",
                  f"beyond_edge = {well['beyond_edge']}", ""]
    lines.append("# least distance of inner shapes from a kit cell's side")
    lines.append("[single.kit_edge]")
    lines += [f"{layer} = {value}" for layer, value in data["keepout"].items()]
    lines.append("")

    # double height: the single row below and its mirror image above, VDD in the middle
    upper = double(data)
    width, height = upper["site"]
    lines += ["[double]", f"site = \"{DOUBLE_SITE}\"", f"site_width = {width}", f"height = {height}",
              f"mirror_axis = {HEIGHT}", ""]
    for rail in upper["rails"]:
        lines += ["[[double.rail]]", f"net = \"{rail['net']}\"", f"bottom = {rail['bottom']}",
                  f"top = {rail['top']}", ""]
    for tap in upper["taps"]:
        render_tap(lines, "[[double.tap]]", tap, tap["name"])
    nwell = upper["nwell"]
    lines += ["[double.nwell]", f"bottom = {nwell['bottom']}", f"top = {nwell['top']}",
              f"beyond_edge = {nwell['beyond_edge']}", ""]
    for psd in upper["psd"]:
        lines += ["[[double.psd]]", f"bottom = {psd['bottom']}", f"top = {psd['top']}",
                  f"beyond_edge = {psd['beyond_edge']}", ""]
    for layer, track in data["tracks"].items():
        lines += [f"[tracks.{layer}]", f"direction = \"{track['direction']}\"",
                  f"pitch = {track['pitch']}", f"offset = {track['offset']}",
                  f"width = {track['width']}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--out", default=str(HERE / "template.toml"))
    args = parser.parse_args(argv)
    if not args.pdk_root:
        print("make_template: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        data = build(args.pdk_root)
    except TemplateError as error:
        print(f"make_template: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(data, "thadl/tech/make_template.py"))
    print(f"make_template: {data['cells']} kit cells read, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

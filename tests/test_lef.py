"""LEF abstract"""

import re

from thadl.circuits import load
from thadl.layout.draw import draw
from thadl.views.lef import render
from thadl.layout.place import place
from thadl.layout.row import columns_of


def abstract(cell, row):
    circuit = load(cell)
    columns = columns_of(circuit, row)
    drawing = draw(cell, columns, place(columns, row, True, 1.0), row, circuit.ports, True)
    return drawing, render(drawing, circuit)


def test_gate_area_of_a_matches_the_hand_figure(row):
    # input inverter of tgdly4_1: (0.15 + 0.8) um wide, 0.13 um long
    _, text = abstract("thadl_tgdly4_1", row)
    area = float(re.search(r"ANTENNAGATEAREA ([\d.]+)", text).group(1))
    print("ANTENNAGATEAREA of A:", area)
    assert abs(area - (0.15 + 0.8) * 0.13) < 1e-4


def test_size_site_and_pins(row):
    drawing, text = abstract("thadl_hold_1", row)
    assert f"SIZE {drawing.width / 1000:g} BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text
    pins = re.findall(r"^  PIN (\w+)", text, re.M)
    assert pins == ["A", "X", "VDD", "VSS"]
    assert "USE POWER" in text and "USE GROUND" in text

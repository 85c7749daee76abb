"""LEF abstract"""

import re

import pytest

from thadl.circuits import load
from thadl.layout.draw import draw
from thadl.views.lef import LefError, file_size, render, size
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


# reading the size back

def macro(name, size_line="SIZE 4.32 BY 3.78 ;"):
    return f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  {size_line}\n  SITE CoreSite ;\nEND {name}\nEND LIBRARY\n"


def test_size_of_a_macro():
    assert size(macro("sg13g2_dlygate4sd3_1"), "sg13g2_dlygate4sd3_1") == (4.32, 3.78)


def test_size_takes_the_named_macro():
    text = macro("sg13g2_buf_1", "SIZE 1.92 BY 3.78 ;") + macro("sg13g2_dlygate4sd3_1")
    assert size(text, "sg13g2_dlygate4sd3_1") == (4.32, 3.78)
    assert size(text, "sg13g2_buf_1") == (1.92, 3.78)


def test_size_of_a_written_abstract(row):
    drawing, text = abstract("thadl_tgdly4_1", row)
    assert size(text, "thadl_tgdly4_1") == (drawing.width / 1000, 3.78)


def test_missing_macro_fails():
    with pytest.raises(LefError, match="no MACRO sg13g2_dlygate4sd3_1"):
        size(macro("sg13g2_buf_1"), "sg13g2_dlygate4sd3_1")


@pytest.mark.parametrize("size_line, words", [("", "no SIZE line"), ("SIZE 4.32 BY wide ;", "not two numbers"),
                                              ("SIZE 0 BY 3.78 ;", "SIZE 0 BY 3.78")])
def test_garbled_size_fails(size_line, words):
    with pytest.raises(LefError, match=words):
        size(macro("thadl_hold_1", size_line), "thadl_hold_1")


def test_file_size_reads_the_file(tmp_path):
    path = tmp_path / "thadl_hold_1.lef"
    path.write_text(macro("thadl_hold_1", "SIZE 10.56 BY 3.78 ;"))
    assert file_size(path, "thadl_hold_1") == (10.56, 3.78)


def test_missing_file_is_named(tmp_path):
    with pytest.raises(LefError, match="no LEF .*thadl_hold_1.lef"):
        file_size(tmp_path / "thadl_hold_1.lef", "thadl_hold_1")

"""Row template generator"""

import os
from pathlib import Path

import pytest

from thadl.tech import make_template
from thadl.tech.make_template import TemplateError, build, common, render

COMMITTED = Path(make_template.__file__).with_name("template.toml")


def test_missing_kit_file_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(TemplateError, match="kit file missing: .*sg13g2_stdcell.gds"):
        build(str(tmp_path))


def test_generator_reports_missing_kit(tmp_path, capsys):
    assert make_template.main(["--pdk-root", str(tmp_path), "--out", str(tmp_path / "t.toml")]) == 1
    assert "kit file missing" in capsys.readouterr().err
    assert not (tmp_path / "t.toml").exists()


def test_committed_template_is_current():
    data = build(os.environ["PDK_ROOT"])
    print("kit cells read:", data["cells"])
    assert render(data, "thadl/tech/make_template.py") == COMMITTED.read_text()


def test_common_value_in_either_order():
    assert common([1.0, 2.0, 2.0], "edge") == 2.0
    assert common([2.0, 2.0, 1.0], "edge") == 2.0


def test_kit_cells_that_disagree_fail():
    with pytest.raises(TemplateError, match="disagree"):
        common([1.0, 2.0, 3.0], "edge")


def tap_layout(rows):
    """A layout of one cell a row, each row a list of (left, size) contacts with their bottom at -0.08 um."""
    import klayout.db as db
    from thadl.tech.make_template import LAYERS
    layout = db.Layout()
    layout.dbu = 0.001
    index = layout.layer(*LAYERS["Cont"])
    cells = []
    for number, row in enumerate(rows):
        cell = layout.create_cell(f"tap_{number}")
        for left, size in row:
            cell.shapes(index).insert(db.DBox(left, -0.08, left + size, -0.08 + size))
        cells.append((cell, 4.8))
    return cells, layout


def test_tap_contacts_are_read_from_the_cells():
    from thadl.tech.make_template import tap_contacts
    row = [(0.16 + 0.48 * n, 0.16) for n in range(4)]
    cells, layout = tap_layout([row, row[1:]])
    found = tap_contacts(cells, layout, -0.3, 0.3, "ptap")
    print(found)
    assert found == {"bottom": -0.08, "size": 0.16, "pitch": 0.48, "offset": 0.16}


def test_tap_contacts_whose_pitch_the_cells_disagree_on_fail():
    from thadl.tech.make_template import tap_contacts
    cells, layout = tap_layout([[(0.16, 0.16), (0.64, 0.16)], [(0.16, 0.16), (0.74, 0.16)],
                                [(0.16, 0.16), (0.84, 0.16)]])
    with pytest.raises(TemplateError, match="contact pitch"):
        tap_contacts(cells, layout, -0.3, 0.3, "ptap")


def test_tap_contacts_whose_size_the_cells_disagree_on_fail():
    from thadl.tech.make_template import tap_contacts
    cells, layout = tap_layout([[(0.16, 0.16), (0.64, 0.16)], [(0.16, 0.2), (0.64, 0.2)],
                                [(0.16, 0.18), (0.64, 0.18)]])
    with pytest.raises(TemplateError, match="contact size"):
        tap_contacts(cells, layout, -0.3, 0.3, "ptap")

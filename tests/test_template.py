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

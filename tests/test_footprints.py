"""Footprints of the written Liberty files"""

from pathlib import Path

import pytest

from thadl.char.library import footprint_faults
from thadl.liberty import kit_library, parse, read

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT = parse('library (kit) { cell (sg13g2_buf_1) { cell_footprint : "buf"; } '
            'cell (sg13g2_dlygate4sd3_1) { cell_footprint : "dlygate4sd3"; } }')


def library(*cells):
    body = " ".join(f'cell ({name}) {{ cell_footprint : "{footprint}"; }}' for name, footprint in cells)
    return parse(f"library (thadl) {{ {body} }}")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_footprints_are_clean(corner):
    written = read(ROOT / "cells" / "lib" / f"thadl_{corner}.lib")
    faults = footprint_faults(written, kit_library(corner))
    print(f"{corner}: {len(written.find('cell'))} cells, faults: {faults or 'none'}")
    assert faults == []


def test_drive_variants_may_share_a_footprint():
    assert footprint_faults(library(("thadl_hold_1", "thadl_hold"), ("thadl_hold_2", "thadl_hold")), KIT) == []


@pytest.mark.parametrize("footprint", ["thadl_DLY4", "DEL4", "thadl_dlygate", "thadl_tgdly4"])
def test_footprint_the_hold_repair_would_take_fails(footprint):
    faults = footprint_faults(library(("thadl_tgdly4_1", footprint)), KIT)
    assert any("hold repair" in fault for fault in faults)


def test_kit_footprint_fails():
    faults = footprint_faults(library(("thadl_tgdly4_1", "buf")), KIT)
    assert faults == ["thadl_tgdly4_1: footprint buf is a kit cell's"]


@pytest.mark.parametrize("cells", [
    [("thadl_tgdly4_1", "thadl_tg"), ("thadl_tgdly2_1", "thadl_tg")],
    [("thadl_tgdly2_1", "thadl_tg"), ("thadl_tgdly4_1", "thadl_tg")],
])
def test_cells_of_different_delay_sharing_a_footprint_fail_in_either_order(cells):
    faults = footprint_faults(library(*cells), KIT)
    assert faults == ["footprint thadl_tg joins cells of different delay: thadl_tgdly2, thadl_tgdly4"]


def test_drives_with_different_footprints_fail():
    faults = footprint_faults(library(("thadl_hold_1", "thadl_hold"), ("thadl_hold_2", "thadl_hold2")), KIT)
    assert faults == ["the drives of thadl_hold have different footprints: thadl_hold, thadl_hold2"]


def test_missing_footprint_fails():
    written = parse("library (thadl) { cell (thadl_hold_1) { area : 1; } }")
    assert footprint_faults(written, KIT) == ["thadl_hold_1 has no cell_footprint"]

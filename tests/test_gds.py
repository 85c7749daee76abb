"""GDS writer"""

import struct

from thadl.layout.draw import Drawing, write_gds

BGNLIB = 0x0102
BGNSTR = 0x0502


def wire():
    drawing = Drawing("wire", 2000, 3780)
    drawing.add("Metal1", 0, 1000, 300, 1400, "left")
    return drawing


def dates(data):
    """{record type: [12 date words]} of the library and cell records."""
    found = {}
    offset = 0
    while offset < len(data):
        length, kind = struct.unpack(">HH", data[offset:offset + 4])
        assert length >= 4, f"record of length {length} at byte {offset}"
        if kind in (BGNLIB, BGNSTR):
            found.setdefault(kind, []).append(struct.unpack(">12h", data[offset + 4:offset + 28]))
        if kind == 0x0400:    # ENDLIB
            break
        offset += length
    return found


def test_dates_are_zero(tmp_path):
    path = tmp_path / "wire.gds"
    write_gds(wire(), path)
    found = dates(path.read_bytes())
    print("date records:", {hex(kind): len(words) for kind, words in found.items()})
    assert set(found) == {BGNLIB, BGNSTR}
    assert all(word == 0 for words in found.values() for record in words for word in record)


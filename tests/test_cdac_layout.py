# ----------------------------------------------------------------------------
# test_cdac_layout.py  arrangement and ports of the drawn CDAC array
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import gdstk

from arolla.transfer import UNITS

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "arolla_cdac_array.py"
spec = importlib.util.spec_from_file_location("arolla_cdac_array", SCRIPT)
array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array)


def test_each_half_holds_the_weights():
    bits = array.arrangement()
    assert len(bits) == 512
    assert [list(bits.values()).count(bit) for bit in range(9, -1, -1)] == list(UNITS)


def test_bits_are_symmetric_about_the_half_centre():
    bits = array.arrangement()
    turned = {place for place, bit in bits.items() if bits[15 - place[0], 31 - place[1]] != bit}
    assert turned == {(7, 9), (8, 22), (7, 11), (8, 20)}
    for bit in range(10):
        places = [place for place, found in bits.items() if found == bit]
        row = sum(place[0] for place in places) / len(places)
        column = sum(place[1] for place in places) / len(places)
        assert abs(row - 7.5) < 0.6 and abs(column - 15.5) < 6


def test_rows_fit_the_track_levels():
    bits = array.arrangement()
    assert max(len(array.runs(bits, row)) for row in range(16)) <= len(array.TRACK_LEVELS)


def test_drawn_cell_has_every_unit_and_port(tmp_path):
    path = tmp_path / "arolla_cdac_array.gds"
    array.draw().write_gds(path)
    cell = gdstk.read_gds(path).top_level()[0]
    assert cell.name == "arolla_cdac_array"
    capm = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == array.CAPM]
    assert len(capm) == 2 * 512 + 4 * 33
    names = {label.text for label in cell.labels}
    ports = {"top_p", "top_n", "vssa"} | {f"b{side}{bit}" for side in "pn" for bit in range(10)}
    assert names == ports

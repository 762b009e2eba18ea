"""Array layout script."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import fendram_array  # noqa: E402


def boxes(cell):
    return sorted((polygon.layer, polygon.datatype, *numpy_round(polygon.bounding_box()))
                  for polygon in cell.get_polygons())


def numpy_round(box):
    (left, bottom), (right, top) = box
    return round(left, 3), round(bottom, 3), round(right, 3), round(top, 3)


def test_the_two_columns_of_a_pair_are_mirror_images():
    pair = fendram_array.draw_pair(fendram_array.draw_cell())
    axis = fendram_array.WIDTH
    mirrored = sorted((layer, datatype, round(2 * axis - right, 3), bottom, round(2 * axis - left, 3), top)
                      for layer, datatype, left, bottom, right, top in boxes(pair))
    assert mirrored == boxes(pair)


def test_the_array_holds_144_cells_and_labels_every_port():
    array = fendram_array.draw_array(fendram_array.draw_pair(fendram_array.draw_cell()))
    cells = [reference for pair in array.references for reference in pair.cell.references]
    assert len(array.references) * len(array.references[0].cell.references) == len(cells) == 144
    rows = [str(row) for row in range(8)] + ["D"]
    expected = {f"{name}{column}" for name in ("RBL", "WBL") for column in range(16)}
    expected |= {f"{name}{row}" for name in ("WWL", "RWL", "RWLB") for row in rows} | {"VSS"}
    assert {label.text for label in array.labels} == expected


def test_the_script_writes_both_gds_files_and_a_png(tmp_path):
    sys.argv = ["fendram_array.py", "--gds", str(tmp_path), "--png", str(tmp_path / "array.png")]
    assert fendram_array.main() == 0
    assert (tmp_path / "fendram_cell.gds").stat().st_size > 1000
    assert (tmp_path / "fendram_array.gds").stat().st_size > 1000
    assert (tmp_path / "array.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

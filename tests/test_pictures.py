import os

import klayout.db as db
import pytest

from cistermcells import pictures

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def _gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("picture_case")
    metal1 = layout.layer(8, 0)
    for box in boxes:
        cell.shapes(metal1).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def test_picture_keeps_the_aspect_of_the_cell(tmp_path):
    gds = _gds(tmp_path / "picture_case.gds", [(0, 0, 40, 10)])
    assert pictures.main([gds, "--out", str(tmp_path / "png"), "--layers", LAYERS]) == 0
    png = tmp_path / "png" / "picture_case.png"
    with open(png, "rb") as picture:
        header = picture.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (pictures.WIDTH, pictures.WIDTH // 4)


def test_missing_gds_fails(tmp_path, capsys):
    assert pictures.main([str(tmp_path / "none.gds"), "--out", str(tmp_path), "--layers", LAYERS]) == 1
    assert "FAIL: no such file" in capsys.readouterr().out


def test_missing_layer_properties_fail(tmp_path, capsys):
    gds = _gds(tmp_path / "picture_case.gds", [(0, 0, 4, 4)])
    assert pictures.main([gds, "--out", str(tmp_path), "--layers", str(tmp_path / "none.lyp")]) == 1
    assert "FAIL: no layer properties" in capsys.readouterr().out


def test_empty_cell_fails(tmp_path):
    gds = _gds(tmp_path / "picture_case.gds", [])
    with pytest.raises(RuntimeError, match="is empty"):
        pictures.main([gds, "--out", str(tmp_path), "--layers", LAYERS])

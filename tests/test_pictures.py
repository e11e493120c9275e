# Layout pictures

import struct
from pathlib import Path

from censusgate import build, pictures

CELLS = Path(__file__).resolve().parents[1] / "cells"


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_picture_of_a_built_cell(rules, tmp_path):
    print("pictures: drawing INV_1 and rendering it")
    build.build_cell("INV_1", rules, CELLS, tmp_path)
    status = pictures.main(["INV_1", "--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "pictures")])
    assert status == 0
    width, height = png_size(tmp_path / "pictures" / "INV_1.png")
    assert height == pictures.PICTURE_HEIGHT
    assert 200 <= width < height


def test_missing_layout_fails(tmp_path):
    status = pictures.main(["INV_1", "--gds", str(tmp_path / "none"), "--out", str(tmp_path / "pictures")])
    assert status == 1
    assert not (tmp_path / "pictures" / "INV_1.png").exists()

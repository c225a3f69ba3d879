"""The layout pictures of the design notes."""

import os

from serac import build, picture


def test_picture_keeps_the_cell_aspect(tmp_path):
    gds = build.draw_layout("loads", "loads", str(tmp_path))
    png = tmp_path / "loads.png"
    assert picture.main([gds, str(png), "--width", "300"]) == 0
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert width == 300 and 150 < height < 200   # the loads are 19.5 um by 11.4 um


def test_missing_gds_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "no GDS" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "none.png")


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    assert picture.main([str(gds), str(tmp_path / "garbled.png")]) == 1

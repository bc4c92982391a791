"""Tests for scripts/layout_png.py on small GDS files written by the tests."""

import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_png.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def write_gds(path, with_cell=True):
    layout = db.Layout()
    layout.dbu = 0.001
    if with_cell:
        cell = layout.create_cell("tiny")
        # a 3 um MIM unit on a metal 3 plate, a metal 1 wire and a poly gate on diffusion
        for layer, datatype, box in ((70, 20, (-0.14, -0.14, 3.14, 3.14)),
                                     (89, 44, (0.0, 0.0, 3.0, 3.0)),
                                     (71, 20, (0.2, 0.2, 2.8, 2.8)),
                                     (68, 20, (-2.0, -0.86, 8.0, -0.56)),
                                     (65, 20, (4.0, 0.5, 6.0, 2.5)),
                                     (66, 20, (4.8, 0.3, 5.2, 2.7))):
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_tiny_layout_draws_a_png(tmp_path):
    png = tmp_path / "picture" / "tiny.png"
    result = run(write_gds(tmp_path / "tiny.gds"), png)
    assert result.returncode == 0, result.stderr
    width, height = png_size(png)
    # 10 um by 4 um with a margin of 2 % of the width on each side
    assert width == 1200
    assert height == round(1200 * 4.4 / 10.4)
    assert png.stat().st_size < 250_000


def test_width_option(tmp_path):
    png = tmp_path / "tiny.png"
    result = run(write_gds(tmp_path / "tiny.gds"), png, "--width", 300)
    assert result.returncode == 0, result.stderr
    assert png_size(png)[0] == 300


def test_missing_file_fails(tmp_path):
    png = tmp_path / "missing.png"
    result = run(tmp_path / "missing.gds", png)
    assert result.returncode != 0
    assert "no GDS file" in result.stderr
    assert not png.exists()


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, garble):
    gds = tmp_path / "garbled.gds"
    if garble == "text":
        gds.write_text("lux_fgcore\n" * 40)
        expected = "not a GDS file"
    else:
        whole = write_gds(tmp_path / "whole.gds").read_bytes()
        gds.write_bytes(whole[:len(whole) // 2])
        expected = "cannot read"
    png = tmp_path / "garbled.png"
    result = run(gds, png)
    assert result.returncode != 0
    assert expected in result.stderr
    assert not png.exists()


def test_file_without_top_cell_fails(tmp_path):
    png = tmp_path / "empty.png"
    result = run(write_gds(tmp_path / "empty.gds", with_cell=False), png)
    assert result.returncode != 0
    assert "no top cell" in result.stderr
    assert not png.exists()

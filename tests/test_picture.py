# ==============================================================================
# test_picture.py            Layout pictures of small drawn cells
# ==============================================================================

import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.lay as lay
import pytest

from bluprim import picture, tech

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import picture_cells as cells  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
COLOURS = {layer: colour for layer, colour, _ in picture.DRAWN}


# ------------------------------------------------------------------------------
# PNG reading
# ------------------------------------------------------------------------------

# The pictures are read back with zlib and struct, apart from the KLayout
# that wrote them. The decoder takes the forms KLayout writes, 8 bits a sample
# in RGB or RGBA and not interlaced, and refuses any other.

def chunks(data):
    assert data[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG"
    offset = 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        yield kind, data[offset + 8:offset + 8 + length]
        offset += 12 + length


def size(path):
    """Width and height from the IHDR."""
    kind, header = next(chunks(Path(path).read_bytes()))
    assert kind == b"IHDR"
    return struct.unpack(">II", header[:8])


def paeth(left, up, corner):
    guess = left + up - corner
    if abs(guess - left) <= abs(guess - up) and abs(guess - left) <= abs(guess - corner):
        return left
    if abs(guess - up) <= abs(guess - corner):
        return up
    return corner


def colours(path):
    """The distinct RGB colours of a PNG's pixels."""
    found = list(chunks(Path(path).read_bytes()))
    width, height, depth, kind, _, _, interlace = struct.unpack(">IIBBBBB", dict(found)[b"IHDR"])
    assert depth == 8 and kind in (2, 6) and interlace == 0, f"unread PNG form: depth {depth}, colour type {kind}"
    step = 3 if kind == 2 else 4
    stride = width * step
    data = zlib.decompress(b"".join(content for name, content in found if name == b"IDAT"))
    assert len(data) == height * (stride + 1)
    seen, previous = set(), bytearray(stride)
    for row in range(height):
        start = row * (stride + 1)
        method, line = data[start], bytearray(data[start + 1:start + 1 + stride])
        for index in range(stride):
            left = line[index - step] if index >= step else 0
            up = previous[index]
            corner = previous[index - step] if index >= step else 0
            line[index] = (line[index] + (0, left, up, (left + up) // 2, paeth(left, up, corner))[method]) & 0xff
        seen.update(int.from_bytes(line[index:index + 3], "big") for index in range(0, stride, step))
        previous = line
    return seen


def run(capsys, *argv):
    """Exit code and error text of one picture."""
    code = picture.main([str(arg) for arg in argv])
    return code, capsys.readouterr().err


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------

def test_boxes(tmp_path, capsys):
    png = tmp_path / "boxes.png"
    code, error = run(capsys, cells.boxes(tmp_path), png, "--width", 300)
    assert code == 0, error
    assert size(png) == (300, 120)
    found = colours(png)
    assert len(found) > 1
    assert {COLOURS[tech.MET1], COLOURS[tech.MET2], COLOURS[tech.POLY]} <= found


def test_decoder_against_klayout(tmp_path, capsys):
    png = tmp_path / "boxes.png"
    code, error = run(capsys, cells.boxes(tmp_path), png, "--width", 300)
    assert code == 0, error
    pixels = lay.PixelBuffer.read_png(str(png))
    assert (pixels.width(), pixels.height()) == size(png)
    found = {pixels.pixel(x, y) & 0xffffff for x in range(pixels.width()) for y in range(pixels.height())}
    assert found == colours(png)


def test_default_width(tmp_path, capsys):
    png = tmp_path / "boxes.png"
    code, error = run(capsys, cells.boxes(tmp_path), png)
    assert code == 0, error
    assert size(png) == (1600, 640)


@pytest.mark.parametrize("width, height, pixels", [
    (7000,  3000,  500),
    (3000,  7000,  500),
    (10000, 10,    800),
], ids=["wide", "tall", "sliver"])
def test_aspect_ratio(width, height, pixels, tmp_path, capsys):
    png = tmp_path / "box.png"
    code, error = run(capsys, cells.box(tmp_path, width, height), png, "--width", pixels)
    assert code == 0, error
    found_width, found_height = size(png)
    assert found_width == pixels
    assert abs(found_height - pixels * height / width) <= 1


def test_named_cell(tmp_path, capsys):
    png = tmp_path / "child.png"
    code, error = run(capsys, cells.boxes(tmp_path), png, "--cell", cells.CHILD, "--width", 100)
    assert code == 0, error
    assert size(png) == (100, 50)
    assert len(colours(png)) > 1


def test_other_layers_faint(tmp_path, capsys):
    png = tmp_path / "boundary.png"
    code, error = run(capsys, cells.box(tmp_path, 4000, 2000, tech.BOUNDARY), png, "--width", 100)
    assert code == 0, error
    found = colours(png)
    assert picture.FAINT in found
    assert not found & set(COLOURS.values())


def test_two_tops_named(tmp_path, capsys):
    png = tmp_path / "right.png"
    code, error = run(capsys, cells.two_tops(tmp_path), png, "--cell", "picture_right", "--width", 100)
    assert code == 0, error
    assert size(png) == (100, 50)


def test_command(tmp_path):
    png = tmp_path / "boxes.png"
    command = [sys.executable, "-m", "bluprim.picture", str(cells.boxes(tmp_path)), str(png), "--width", "200"]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert size(png) == (200, 80)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# A 1 um wide box at width 1 is one pixel high for each micron of its height.

@pytest.mark.parametrize("microns, code", [
    (picture.HEIGHT_MAX,     0),
    (picture.HEIGHT_MAX + 1, 2),
], ids=["at the height limit", "just past it"])
def test_height_limit(microns, code, tmp_path, capsys):
    png = tmp_path / "tall.png"
    found, error = run(capsys, cells.box(tmp_path, 1000, microns * 1000), png, "--width", 1)
    assert found == code, error
    if code:
        assert f"{microns} pixels high" in error
        assert not png.exists()
    else:
        assert size(png) == (1, microns)


@pytest.mark.parametrize("width, code", [(1, 0), (0, 2), (-5, 2)])
def test_width_limit(width, code, tmp_path, capsys):
    png = tmp_path / "box.png"
    found, error = run(capsys, cells.box(tmp_path, 2000, 1000), png, "--width", width)
    assert found == code, error
    assert png.exists() == (code == 0)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def garbled(folder):
    gds = folder / "garbled.gds"
    gds.write_text("not a stream file\n")
    return gds


def truncated(folder):
    gds = cells.boxes(folder)
    gds.write_bytes(gds.read_bytes()[:200])
    return gds


@pytest.mark.parametrize("build, argv, fault", [
    (lambda folder: folder / "missing.gds", [],                        "no such GDS"),
    (garbled,                               [],                        "not a readable GDS"),
    (truncated,                             [],                        "not a readable GDS"),
    (cells.boxes,                           ["--cell", "picture_none"], "has no cell picture_none"),
    (cells.empty,                           [],                        "draws nothing"),
    (cells.label_only,                      [],                        "draws nothing"),
    (cells.two_tops,                        [],                        "has 2 top cells"),
], ids=["missing", "garbled", "truncated", "wrong cell", "empty cell", "label only", "two top cells"])
def test_failure(build, argv, fault, tmp_path, capsys):
    png = tmp_path / "failed.png"
    code, error = run(capsys, build(tmp_path), png, *argv)
    assert code == 2
    assert fault in error
    assert not png.exists()


def test_command_failure(tmp_path):
    png = tmp_path / "failed.png"
    command = [sys.executable, "-m", "bluprim.picture", str(tmp_path / "missing.gds"), str(png)]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "no such GDS" in done.stderr
    assert not png.exists()


def test_unwritable_picture(tmp_path, capsys):
    code, error = run(capsys, cells.boxes(tmp_path), tmp_path, "--width", 100)
    assert code == 2
    assert "cannot write the picture" in error

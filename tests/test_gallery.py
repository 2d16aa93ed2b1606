# ==============================================================================
# test_gallery.py            Gallery cells against their sign-off list
# ==============================================================================

import tomllib
from pathlib import Path

from bluprim import gallery

ROOT = Path(__file__).resolve().parent.parent


def configuration():
    return tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())


def test_signoff_lists_every_gallery_cell_once():
    listed = configuration()["library"]["cells"]
    assert len(listed) == len(set(listed))
    assert sorted(listed) == sorted(gallery.CELLS)


def test_unbuilt_cells_are_not_in_the_gallery():
    unbuilt = [cell["name"] for cell in configuration().get("cell", []) if cell.get("layout") == ""]
    assert not set(unbuilt) & set(gallery.CELLS)


def test_every_size_gallery_entry_has_three_sizes_or_more():
    for primitive, (_, sizes) in gallery.SIZES.items():
        assert len(sizes) >= 3, primitive

import struct

import pytest

from pulse_rails.layout import library
from pulse_rails.layout.draw import Rules
from pulse_rails.views import pictures


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_picture_follows_the_cell_size(tmp_path):
    canvas = library.layout(Rules(), "pr_2n2n2p_inv_1")
    gds = canvas.write(tmp_path)
    width, height = png_size(pictures.draw(gds, tmp_path / "inverter.png"))
    # the NWell overhangs each side by 0.24 um and its top by 0.39 um; the VSS rail hangs 0.22 um below
    assert width == round((canvas.width / 1000 + 2 * 0.24) * pictures.PIXELS_PER_UM)
    assert height == round((canvas.height / 1000 + 0.39 + 0.22) * pictures.PIXELS_PER_UM)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(pictures.PictureError, match="missing"):
        pictures.draw(tmp_path / "none.gds", tmp_path / "none.png")

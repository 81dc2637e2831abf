# ==============================================================================
# test_signoff.py      Sign-off corners against the kit headers
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from strobewave import header as headers

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


@pytest.mark.parametrize("configuration, corners", [
    ("sample.toml", ["tt"]),
    ("library.toml", ["ff", "tt", "ss"]),
    ("cells-tt.toml", ["tt"]),
])
def test_corners_match_headers(kit, configuration, corners):
    found = tomllib.loads((SIGNOFF / configuration).read_text())["corner"]
    assert [corner["name"] for corner in found] == corners
    for corner in found:
        header = headers.read_header(kit.header(corner["name"]))
        assert corner["vdd"] == header.nominal["nom_voltage"]
        assert corner["temp"] == header.nominal["nom_temperature"]


def test_corners_differ(kit):
    # each corner reads its own header: ff is the highest supply, ss the lowest
    supply = {name: headers.read_header(kit.header(name)).vdd for name in ("ff", "tt", "ss")}
    assert supply["ff"] > supply["tt"] > supply["ss"]

# ---------------------------------------------------------------------------
# test_spec.py : corners of the specification file
# ---------------------------------------------------------------------------

import pathlib

import pytest

from nilgai_shift import spec
from nilgai_shift.rtps import crossings

LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "rtps60.limits.toml"


def test_each_corner_carries_its_hbt_corner():
    found = {corner.name: corner.hbt for corner in spec.corners(LIMITS)}
    assert found == {"tt": "typ", "ss_hot": "wcs", "ff_cold": "bcs"}


def test_every_corner_names_sections_the_kit_holds():
    for corner in spec.corners(LIMITS):
        assert crossings.missing_sections(corner) == [], corner.name


def test_a_corner_without_an_hbt_key_is_typical(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    assert spec.corners(path)[0].hbt == "typ"


def test_an_hbt_section_the_kit_lacks_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
                    'hbt = "nokit"\n')
    corner = spec.corners(path)[0]
    assert crossings.missing_sections(corner) == ["cornerHBT.lib hbt_nokit"]


def test_a_garbled_corner_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(spec.SpecError, match="corner 1"):
        spec.corners(path)

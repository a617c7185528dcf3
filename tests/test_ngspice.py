# ---------------------------------------------------------------------------
# test_ngspice.py : supply parameter of a bench at a corner
# ---------------------------------------------------------------------------

import pytest

from nilgai_shift import ngspice

DECK = "* title\n.param vdd=1.2\nVfeed feed 0 dc {vdd}\n.end\n"


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_the_supply_line_is_replaced(vdd):
    text = ngspice.at_supply(DECK, vdd)
    assert f".param vdd={vdd:g}\n" in text and ".param vdd=1.2\n" not in text
    assert text.replace(f".param vdd={vdd:g}", ".param vdd=1.2") == DECK


@pytest.mark.parametrize("deck", [DECK.replace(".param vdd=1.2\n", ""),
                                  DECK.replace(".param vdd=1.2\n", ".param vdd=1.2\n" * 2),
                                  DECK.replace(".param vdd=1.2", ".param  vdd = 1.2")])
def test_a_deck_without_exactly_one_supply_line_fails(deck):
    with pytest.raises(ngspice.NgspiceError, match="param vdd"):
        ngspice.at_supply(deck, 1.08)


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def test_the_header_loads_the_hbt_section():
    corner = ngspice.Corner("ss_hot", "ss", 1.08, 85, res="wcs", cap="wcs", hbt="wcs")
    lines = corner.header().splitlines()
    assert ".lib cornerHBT.lib hbt_wcs" in lines
    assert lines.index(".lib cornerHBT.lib hbt_wcs") < lines.index(".temp 85")


def test_the_hbt_section_is_typical_unless_named():
    assert ".lib cornerHBT.lib hbt_typ" in ngspice.Corner("tt", "tt", 1.2, 27).header().splitlines()

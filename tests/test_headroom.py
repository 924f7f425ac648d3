import numpy as np
import pytest

from slotdriver import headroom


def vectors(current=0.6e-3, vds=0.30, vdsat=0.25, high=1.2, low=0.6):
    """Every saved quantity of a run whose last point holds the given values; the first point is wrong."""
    found = {}
    for path, _ in headroom.TAILS.values():
        inner = f"{headroom.device(path)}"
        found[f"i({inner}[ids])"] = np.array([9.0, current])
        found[f"v({inner}[vds])"] = np.array([9.0, vds])
        found[f"v({inner}[vdss])"] = np.array([9.0, vdsat])
    for plus, minus, _ in headroom.SWINGS.values():
        found[f"v({plus})"] = np.array([0.0, high])
        found[f"v({minus})"] = np.array([0.0, low])
    return found


def test_known_operating_point():
    tails, swings = headroom.figures(vectors())
    name, nominal, current, vds, margin = tails[0]
    assert current == pytest.approx(0.6)
    assert vds == pytest.approx(0.30)
    assert margin == pytest.approx(0.05)
    assert swings[0][2] == pytest.approx(0.6)


def test_triode_margin_is_negative_and_swing_sign_free():
    tails, swings = headroom.figures(vectors(vds=0.2, vdsat=0.3, high=0.7, low=1.2))
    assert tails[0][4] == pytest.approx(-0.1)
    assert swings[0][2] == pytest.approx(0.5)


def test_missing_quantity_fails():
    found = vectors()
    del found[next(name for name in found if name.endswith("[vdss])"))]
    with pytest.raises(headroom.HeadroomError):
        headroom.figures(found)
    found = vectors()
    del found["v(ck)"]
    with pytest.raises(headroom.HeadroomError):
        headroom.figures(found)


def test_report_has_a_column_a_corner():
    first = headroom.figures(vectors(current=0.5e-3))
    second = headroom.figures(vectors(current=0.7e-3))
    text = headroom.report({"typ": first, "slow": second})
    row = next(line for line in text.splitlines() if line.startswith("latch 1 ") and "0.60" in line)
    assert row.split()[-2:] == ["0.50", "0.70"]


def test_deck_saves_every_tail_after_the_title():
    text = headroom.deck("* corner", "* cells")
    title = headroom.DECK.read_text().partition("\n")[0]
    assert text.startswith(title + "\n* corner\n* cells\n.save all ")
    for path, _ in headroom.TAILS.values():
        assert f"{headroom.device(path)}[vdss]" in text

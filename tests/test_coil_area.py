# ============================================================================
# test_coil_area.py: tests of the coil sizing for the macro's area
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import datasheet as ds  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_octagon_known_answer():
    # 3 turns, 10 um wide, 5 um apart, 300 um outside: inside 220 um, average 260 um,
    # fill 80/520. 2.25 * 4e-7 pi * 9 * 260e-6 / (1 + 3.55 * 80/520) = 4.2790 nH by hand.
    assert ds.wheeler(300, 3, 10, 5) == pytest.approx(4.2790e-9, rel=1e-3)


def test_thin_ring_tends_to_k1_mu0_n2_d():
    # With almost no fill the formula is K1 mu0 n^2 d: 2.25 * 4e-7 pi * 1 mm = 2.8274 nH
    assert ds.wheeler(1000, 1, 1e-3, 0) == pytest.approx(2.8274e-9, rel=1e-4)


def test_more_turns_more_inductance():
    assert ds.wheeler(300, 4, 10, 5) > ds.wheeler(300, 3, 10, 5)


def test_sizing_inverts_the_formula():
    target = ds.wheeler(400, 4, 10, 3)
    assert ds.size_coil(target, 4, 10, 3) == pytest.approx(400, rel=1e-6)


def test_sizing_the_macro_coil():
    # 9.66 nH in 4 turns of 10 um at 3 um: the outside diameter reproduces the inductance
    outer = ds.size_coil(9.66e-9, 4, 10, 3)
    assert ds.wheeler(outer, 4, 10, 3) == pytest.approx(9.66e-9, rel=1e-6)
    assert 300 < outer < 450


@pytest.mark.parametrize("outer, turns, width, spacing", [
    (300, 0, 10, 5),
    (300, 3, 0, 5),
    (300, 3, 10, -1),
    (100, 6, 10, 5),
    (math.nan, 3, 10, 5),
])
def test_impossible_coil_fails(outer, turns, width, spacing):
    with pytest.raises(ds.DatasheetError):
        ds.wheeler(outer, turns, width, spacing)


@pytest.mark.parametrize("inductance", [0, -1e-9, math.nan, math.inf, 1e-12])
def test_sizing_needs_a_positive_inductance(inductance):
    with pytest.raises(ds.DatasheetError):
        ds.size_coil(inductance, 4, 10, 3)


def test_coils_read():
    l1, l2 = ds.read_coils(CASES / "coil_ok.spice")
    assert l1 == pytest.approx(1.07e-9)
    assert l2 == pytest.approx(3.76e-9)


def test_coil_garbled_value():
    with pytest.raises(ds.DatasheetError, match="coil_l2: '3.7x6n' is not a SPICE number"):
        ds.read_coils(CASES / "coil_garbled.spice")


def test_coil_missing_section():
    with pytest.raises(ds.DatasheetError, match="no subcircuit coil_l2"):
        ds.read_coils(CASES / "coil_one_section.spice")

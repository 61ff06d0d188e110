import sys
from pathlib import Path

import sympy as sp

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))

import derive_loop as dl


def found(differences):
    return {(d["equation"], d["part"], d["kind"]) for d in differences}


def test_printed_differences():
    assert found(dl.compare()) == {
        ("3", "numerator", "form"),
        ("3", "denominator", "divide ratio"),
        ("4", "radicand", "form"),
        ("4", "radicand", "divide ratio"),
        ("5", "radicand", "form"),
        ("5", "radicand", "divide ratio"),
    }


def test_numerator_needs_laplace_zero():
    record = next(d for d in dl.compare()
                  if d["equation"] == "3" and d["part"] == "numerator")
    assert "R2 -> R2*s" in record["note"]


def test_garbled_factor_is_reported():
    printed = dl.printed_forms()
    printed["5"]["factor"] = dl.R2 * dl.C
    assert ("5", "factor", "form") in found(dl.compare(printed))


def test_garbled_denominator_is_reported():
    printed = dl.printed_forms()
    printed["3"]["denominator"] *= 2
    assert ("3", "denominator", "form") in found(dl.compare(printed))


def test_open_loop():
    derived = dl.derive()
    expected = dl.Ip * dl.Kvco_hz * dl.loop_filter() / (dl.N * dl.s)
    assert sp.simplify(derived["open_loop"] - expected) == 0
    assert not derived["open_loop"].has(sp.pi)


def test_closed_loop_general_c1():
    derived = dl.derive()
    gain = derived["open_loop"]
    assert sp.simplify(derived["closed_loop"] - dl.N * gain / (1 + gain)) == 0
    assert derived["order"] == 3


def test_second_order_match():
    derived = dl.derive()
    wn = sp.sqrt(dl.Ip * dl.Kvco_hz / (dl.N * dl.C))
    assert sp.simplify(derived["wn"] - wn) == 0
    assert sp.simplify(derived["zeta"] - wn * dl.R2 * dl.C / 2) == 0
    assert sp.Poly(derived["denominator"], dl.s).degree() == 2


def test_radicand_dimensions():
    assert dl.radicand_dimensions() == {"derived": True, "printed": False}

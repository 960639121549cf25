import tomllib
from pathlib import Path

import pytest
import sympy as sp

from lubeloop import topology
from lubeloop.ntf import DELTA, Z, NtfError, ntf
from lubeloop.topology import PROPOSED, TRADITIONAL

TABLES = Path(__file__).resolve().parent / "fixtures" / "hamoui_martin_tables.toml"

# At L = 6 the paper lists a4 = 9 and a5 = 11. Our model gives a4 = 11 and a5 = 9 and
# realises the NTF exactly; the paper's pair fits only if a4 starts at H5 and a5 at H4.
PAPER_L6 = pytest.mark.xfail(strict=True, reason="Fig. 4 at L = 6: the paper lists a4 = 9, "
                             "a5 = 11; the model that meets every other row gives a4 = 11, a5 = 9, "
                             "and the paper's pair breaks the closed forms a5 = 9 and "
                             "a4 = 4 a3 + 5 a3' - 15 = 11 of that model's identity")


def paper_rows():
    with open(TABLES, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    for structure in (PROPOSED, TRADITIONAL):
        for record in data[structure.key]:
            order = record.pop("order")
            table = {name: sp.sympify(text, locals={"delta": DELTA, "zinv": Z})
                     for name, text in record.items()}
            marks = [PAPER_L6] if (structure is PROPOSED and order == 6) else []
            rows.append(pytest.param(structure, order, table, marks=marks,
                                     id=f"{structure.key}-L{order}"))
    return rows


def every_order():
    return [pytest.param(structure, order, id=f"{structure.key}-L{order}")
            for structure in (PROPOSED, TRADITIONAL) for order in structure.table_orders]


@pytest.mark.parametrize("structure, order, paper", paper_rows())
def test_paper_table(structure, order, paper):
    ours, _ = topology.paths(structure, order)
    assert set(ours) == set(paper)
    for name in paper:
        assert sp.expand(ours[name] - paper[name]) == 0, f"{name}: ours {ours[name]}, paper {paper[name]}"


@pytest.mark.parametrize("structure, order", every_order())
def test_ntf_identity(structure, order):
    coefficients = topology.solve_coefficients(structure, order)
    realised = topology.structure_ntf(structure, order, coefficients)
    assert sp.simplify(realised - ntf(order)) == 0, \
        f"NTF identity fails for {structure.title} at L = {order}: {sp.factor(realised)}"


@pytest.mark.parametrize("structure, order", every_order())
def test_unit_stf(structure, order):
    coefficients = topology.solve_coefficients(structure, order)
    assert topology.structure_stf(structure, order, coefficients) == 1


@pytest.mark.parametrize("structure, order", every_order())
def test_resonator(structure, order):
    _, resonator = topology.paths(structure, order)
    assert sp.expand(resonator - (2 - DELTA)) == 0


# Fig. 4 closed forms
#
# With w = 1 - z^-1 and g = 2 - delta the model's NTF is the target over the left side below,
# so the two are equal exactly when
#   w^(L-2) (1 - delta z^-1 + z^-2) + z^-L + sum_k a_k z^-(L-k+1) w^(k-2) + a3' z^-(L-1) w = 1,
# where a3' is a3_delayed. The z^-2 term gives a_(L-1), the w term a3 + a3', and for L >= 5 the
# w^2 term a4 (at L = 4 the resonator adds 2 - delta to it).

def high_end(order):
    return sp.Rational((order - 2) * (order - 1), 2) - 1


def dc_a4(order, a3, a3_delayed):
    return (order - 2) * a3 + (order - 1) * a3_delayed - sp.Rational(order * (order - 1), 2)


def solved(order):
    return {symbol.name: value for symbol, value in topology.solve_coefficients(PROPOSED, order).items()}


@pytest.mark.parametrize("order", [4, 5, 6, 7])
def test_closed_form_high_end(order):
    assert solved(order)[f"a{order - 1}"] == high_end(order)


@pytest.mark.parametrize("order", [4, 5, 6, 7])
def test_closed_form_dc_end(order):
    named = solved(order)
    assert named["a3"] + named["a3_delayed"] == order


@pytest.mark.parametrize("order", [5, 6, 7])
def test_closed_form_dc_a4(order):
    named = solved(order)
    assert named["a4"] == dc_a4(order, named["a3"], named["a3_delayed"])


def test_paper_l6_breaks_closed_forms():
    # The paper's a3 = 4 + 2 z^-1 still meets a3 + a3' = 6; its a4 and a5 break the other two.
    paper = next(row.values[2] for row in paper_rows() if row.id == "proposed-L6")
    a3 = sp.Poly(paper["a3"], Z)
    a3_undelayed, a3_delayed = a3.coeff_monomial(1), a3.coeff_monomial(Z)
    assert a3_undelayed + a3_delayed == 6
    assert paper["a5"] != high_end(6)
    assert paper["a4"] != dc_a4(6, a3_undelayed, a3_delayed)


@pytest.mark.parametrize("structure, order", [(PROPOSED, 3), (TRADITIONAL, 2)])
def test_identity_sees_a_small_error(structure, order):
    coefficients = topology.solve_coefficients(structure, order)
    for symbol in coefficients:
        wrong = dict(coefficients)
        wrong[symbol] += sp.Rational(1, 1000)
        realised = topology.structure_ntf(structure, order, wrong)
        assert sp.simplify(realised - ntf(order)) != 0, symbol


def test_numbers_at_the_design_case():
    table, resonator = topology.paths(PROPOSED, 3)
    delta = 2 * sp.cos(sp.pi * sp.sqrt(sp.Rational(3, 5)) / 16)
    assert float(table["a3"].subs(DELTA, delta)) == pytest.approx(2.97691, abs=5e-6)
    assert float(resonator.subs(DELTA, delta)) == pytest.approx(0.02309, abs=5e-6)


@pytest.mark.parametrize("structure, order", [(PROPOSED, 2), (TRADITIONAL, 1), (PROPOSED, 3.5),
                                              (TRADITIONAL, "3"), (PROPOSED, None)])
def test_bad_order(structure, order):
    with pytest.raises(NtfError):
        topology.solve_coefficients(structure, order)
    with pytest.raises(NtfError):
        structure.build(order)


def test_show_as_the_paper_writes():
    assert topology.show(DELTA + 1) == "delta + 1"
    assert topology.show(2 - DELTA) == "2 - delta"
    assert topology.show(DELTA ** 3 - DELTA ** 2 - 2 * DELTA + 1) == "delta^3 - delta^2 - 2 delta + 1"
    assert topology.show(2 + 2 * Z) == "2 + 2 z^-1"
    assert topology.show(sp.Integer(0)) == "0"

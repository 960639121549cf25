"""The supply row of the extracted integrator at ss 125 C against the hand figure of
lubeloop.supply_hand on the same extraction."""

import os
from pathlib import Path

import pytest

from lubeloop import supply_hand
from lubeloop.signoff_values import ValuesError, read_values

ROOT = Path(__file__).resolve().parents[2]
VALUES = Path(os.environ.get("SUPPLY_HAND_VALUES", ROOT / "build/signoff/integrator/spec/values.csv"))
EXTRACTED = Path(os.environ.get("SUPPLY_HAND_EXTRACTED", ROOT / "build/signoff/integrator/netlists/integrator.spice"))
# the sign-off's extracted runs write "layout" here, signoff sim writes "schematic"
NETLIST = os.environ.get("SUPPLY_HAND_NETLIST", "layout")
ROW = "supply"
POINT = ("ss", 125)
WHERE = "ss temp=125"


@pytest.fixture(scope="module")
def bench():
    """idd in uA of the supply row at the point on the NETLIST runs."""
    try:
        value = read_values(VALUES, [ROW], NETLIST, WHERE, unit="uA")[ROW]
    except ValuesError as error:
        pytest.fail(str(error))
    if not value > 0:
        pytest.fail(f"{ROW} at {WHERE} is {value} uA")
    return value


@pytest.fixture(scope="module")
def hand():
    try:
        return supply_hand.hand_supply(EXTRACTED, POINT)
    except supply_hand.HandError as error:
        pytest.fail(str(error))


def test_hand_figure_is_made(hand):
    print("\n" + supply_hand.render(hand), end="")
    assert all(part.wiring > 0 and part.devices > 0 for part in hand.parts)


# On the extraction with the standard-threshold gates the gates charge 1521 fF a period from vdd
# at ss 125 C (501 fF of it wiring), 116.8 uA of the 600.0 uA by hand. Halving that part moves the
# total by 58.4 uA (9.7 %) and doubling it by 116.8 uA (19.5 %), so 8 % of the total catches a
# factor of 2 either way. The sum leaves out the gates' crowbar current; the bench read 607.3 uA,
# 1.2 % over it.
def test_tolerance_catches_a_factor_of_two(hand):
    assert supply_hand.TOLERANCE * hand.total < hand.switching / 2


def test_bench_agrees_with_the_hand_figure(bench, hand):
    total = hand.total * 1e6
    print(f"\nidd at {WHERE} on the {NETLIST} netlist: bench {bench:.1f} uA, hand {total:.1f} uA "
          f"(OTA {hand.ota * 1e6:.1f} uA, gates {hand.switching * 1e6:.1f} uA), ratio {bench / total:.3f}")
    assert supply_hand.agrees(total, bench), \
        f"bench {bench:.1f} uA against {total:.1f} uA by hand, over {supply_hand.TOLERANCE:.0%} apart"

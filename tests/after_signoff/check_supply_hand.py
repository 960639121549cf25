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


# On the extraction of the current layout the gates charge 2174 fF a period from vdd, 167 uA of
# the 650 uA by hand. Halving that part moves the total by 83 uA (12.8 %) and doubling it by
# 167 uA (26 %), so 10 % of the total catches a factor of 2 either way. The sum leaves out the
# gates' crowbar current and the NOR2 middle nodes. On the schematic, with no wiring, the same sum
# gives 596 uA and the bench 626.7 uA (5.1 % more), and 10 % leaves room for that part.
def test_tolerance_catches_a_factor_of_two(hand):
    assert supply_hand.TOLERANCE * hand.total < hand.switching / 2


def test_bench_agrees_with_the_hand_figure(bench, hand):
    total = hand.total * 1e6
    print(f"\nidd at {WHERE} on the {NETLIST} netlist: bench {bench:.1f} uA, hand {total:.1f} uA "
          f"(OTA {hand.ota * 1e6:.1f} uA, gates {hand.switching * 1e6:.1f} uA), ratio {bench / total:.3f}")
    assert supply_hand.agrees(total, bench), \
        f"bench {bench:.1f} uA against {total:.1f} uA by hand, over {supply_hand.TOLERANCE:.0%} apart"

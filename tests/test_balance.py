import re

import pytest

from lubeloop import balance
from lubeloop.balance import BalanceError

CASES = balance.Path(__file__).resolve().parent / "cases" / "balance"
BENCHES = balance.Path(__file__).resolve().parent.parent / "benches"


# the record
def test_schematic_balance_holds_the_relation():
    values = balance.read(CASES / "schematic_ff125.txt")
    assert values["out_balance"] == pytest.approx(0.55758, abs=1e-5)
    assert balance.relation_error(values) < 1e-6
    # the balance sits under vcm by as much as cmc sits under cmb
    assert values["vcm_level"] - values["out_balance"] == pytest.approx(
        values["cmb_balance"] - values["cmc_balance"], abs=1e-6)


def test_relation_just_inside_and_just_past_two_millivolts():
    assert balance.relation_error(balance.read(CASES / "inside.txt")) == pytest.approx(1.9e-3, abs=1e-9)
    with pytest.raises(BalanceError, match="2.10 mV"):
        balance.read(CASES / "past.txt")


@pytest.mark.parametrize("case, reason", [("garbled.txt", "not a row of numbers"),
                                          ("no_vcm.txt", "columns"),
                                          ("two_rows.txt", "3 lines")])
def test_garbled_records_fail(case, reason):
    with pytest.raises(BalanceError, match=reason):
        balance.read(CASES / case)


def test_missing_record_fails(tmp_path):
    with pytest.raises(BalanceError, match="no balance record"):
        balance.read(tmp_path / balance.RECORD)


def test_nan_in_record_fails(tmp_path):
    text = (CASES / "vcm.txt").read_text().splitlines()
    words = text[1].split()
    words[2] = "nan"
    (tmp_path / "nan.txt").write_text(text[0] + "\n " + "  ".join(words) + "\n")
    with pytest.raises(BalanceError, match="not finite"):
        balance.read(tmp_path / "nan.txt")


# the held check
@pytest.mark.parametrize("offset", [0.0199, -0.0199])
def test_held_read_inside_twenty_millivolts(offset):
    values = balance.read(CASES / "vcm.txt")
    balance.check_held(0.6 + offset, values, "the read")


@pytest.mark.parametrize("offset", [0.0201, -0.0201])
def test_held_read_past_twenty_millivolts_fails(offset):
    values = balance.read(CASES / "vcm.txt")
    with pytest.raises(BalanceError, match="20 mV"):
        balance.check_held(0.6 + offset, values, "the read")


# the decks
@pytest.mark.parametrize("deck", ["settle.sp", "supply.sp", "integrator_first.sp"])
def test_every_integrator_bench_starts_from_its_balance(deck):
    text = (BENCHES / deck).read_text()
    assert balance.deck_misses(text) == []
    ic = next(line for line in text.splitlines() if line.startswith(".ic v(outp)"))
    # outputs and cmc start at the balance, never at a fixed level
    assert "{out0" in ic and "v(xdut.cmc)={cmc0}" in ic
    assert not re.search(r"^\.param (cmc0|out0) = [0-9]", text, re.M)


def test_deck_without_the_stand_in_or_with_the_op_after_the_tran_is_refused():
    text = (BENCHES / "settle.sp").read_text()
    assert balance.deck_misses(text.replace("bbalance_cmc", "bstandin_cmc"))
    lines = text.splitlines()
    start = lines.index("op")
    block = lines[start:start + len(balance.CONTROL_LINES)]
    rest = lines[:start] + lines[start + len(balance.CONTROL_LINES):]
    end = rest.index(".endc")
    moved = "\n".join(rest[:end] + block + rest[end:])
    assert balance.deck_misses(moved) == ["the balance's control lines in one block before the first tran"]

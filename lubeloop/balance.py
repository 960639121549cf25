"""The integrator's own balance, found inside each bench run from the netlist under test.

The switched-capacitor CMFB settles where out_cm = vcm + cmc - cmb, and the OTA balances with cmc
some 40 to 54 mV under cmb, so the outputs sit that far under vcm. Each integrator bench first
solves an operating point with that relation as a continuous stand-in on cmc and the virtual
grounds held at vcmi, writes it to balance.txt, and starts its transient from it with the
stand-ins switched off. A faulted copy therefore finds its own balance.
"""

import math
from pathlib import Path

import numpy as np

RECORD = "balance.txt"
COLUMNS = ("out_balance", "cmc_balance", "cmb_balance", "vcm_level")

# the stand-in must hold the relation this closely, V
TOLERANCE = 2e-3
# a held bench's output common mode at its read, V from the balance
HELD_LIMIT = 20e-3

# deck lines, the same in every integrator bench
NETLIST_LINES = (
    ".param standin = 1",
    ".param out0 = {vcm}",
    ".param cmc0 = {vcm}",
    "bbalance_cmc xdut.cmc 0 i = {standin} * (v(xdut.cmc) - v(xdut.cmb) - (v(outp) + v(outn)) / 2 + {vcm})",
    "bbalance_vgp xdut.vgp 0 i = {standin} * (v(xdut.vgp) - {vcmi})",
    "bbalance_vgn xdut.vgn 0 i = {standin} * (v(xdut.vgn) - {vcmi})",
)
CONTROL_LINES = (
    "op",
    "let out_balance = (v(outp) + v(outn)) / 2",
    "let cmc_balance = v(xdut.cmc)",
    "let cmb_balance = v(xdut.cmb)",
    "let vcm_level = v(vcm)",
    f"wrdata {RECORD} out_balance cmc_balance cmb_balance vcm_level",
    "alterparam out0 = $&out_balance",
    "alterparam cmc0 = $&cmc_balance",
    "alterparam standin = 0",
    "reset",
)


class BalanceError(Exception):
    pass


def deck_misses(text):
    """Lines of the balance that a deck lacks, in order; the control lines must come before its
    first tran."""
    lines = [" ".join(line.split()) for line in text.splitlines()]
    missing = [line for line in NETLIST_LINES + CONTROL_LINES if line not in lines]
    if missing:
        return missing
    trans = [k for k, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if not trans:
        return ["a tran line"]
    start = lines.index(CONTROL_LINES[0])
    if lines[start:start + len(CONTROL_LINES)] != list(CONTROL_LINES) or start > trans[0]:
        return ["the balance's control lines in one block before the first tran"]
    return []


def read_row(path, columns):
    """{column: float} of a record that wrdata wrote after an operating point: a header and one
    row, with the plot's scale in front (for an operating point that is its first vector).
    BalanceError when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"no record {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2:
        raise BalanceError(f"{path.name}: {len(rows)} lines, not a header and one row")
    header, row = rows
    if len(header) == len(columns) + 1 and len(row) == len(header):
        header, row = header[1:], row[1:]
    if header != list(columns) or len(row) != len(columns):
        raise BalanceError(f"{path.name}: columns {header}, not {list(columns)}")
    try:
        values = {name: float(word) for name, word in zip(columns, row)}
    except ValueError:
        raise BalanceError(f"{path.name}: {row} is not a row of numbers") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise BalanceError(f"{path.name}: {row} holds a value that is not finite")
    return values


def read(path):
    """{column: float} of a balance record; BalanceError when it is missing, garbled or its
    stand-in did not hold out_cm = vcm + cmc - cmb within TOLERANCE."""
    if not Path(path).is_file():
        raise BalanceError(f"no balance record {Path(path).name}")
    values = read_row(path, COLUMNS)
    miss = relation_error(values)
    if miss > TOLERANCE:
        raise BalanceError(f"the balance misses out_cm = vcm + cmc - cmb by {miss * 1e3:.2f} mV "
                           f"(at most {TOLERANCE * 1e3:g} mV)")
    return values


def relation_error(values):
    """|out_cm - (vcm + cmc - cmb)| in V."""
    return abs(values["out_balance"] - (values["vcm_level"] + values["cmc_balance"] - values["cmb_balance"]))


def check_held(out_cm, values, where, limit=HELD_LIMIT):
    """BalanceError when a held bench's output common mode at its read lies more than limit from
    the balance."""
    off = out_cm - values["out_balance"]
    if not np.isfinite(off) or abs(off) > limit:
        raise BalanceError(f"the output common mode at {where} is {out_cm:.4f} V, {off * 1e3:+.1f} mV "
                           f"from the balance {values['out_balance']:.4f} V (at most "
                           f"{limit * 1e3:g} mV); the run did not start from its own balance")

import subprocess
from pathlib import Path

import pytest

from lubeloop import balance, held, settle_bench, step
from lubeloop.balance import BalanceError

ROOT = Path(__file__).resolve().parent.parent
POINT = ("ff", 125)
# the balance of another point, from the committed held runs of the same sizing
OTHER = ("tt", 27)
READ_STOP = "16n"


def settle_up_deck(netlist, start=None):
    """The settle bench's deck at POINT, up direction only and stopped just past the read. With
    start = (out_cm, cmc) the run starts there in place of its own balance."""
    body = settle_bench.DECK.read_text().splitlines()
    lines = []
    for line in body:
        if line.startswith("alterparam dir = -1"):
            break
        if line.startswith("tran "):
            line = f"tran 5p {READ_STOP} 0 200p"
        if start and line.startswith("alterparam out0"):
            line = f"alterparam out0 = {start[0]}"
        if start and line.startswith("alterparam cmc0"):
            line = f"alterparam cmc0 = {start[1]}"
        lines.append(line)
    lines += [".endc", ".end"]
    corner, temp = POINT
    return step.deck(netlist, corner, temp, body=lines)


def run(netlist, folder, start=None):
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(settle_up_deck(netlist, start))
    # a missing ngspice raises here, so the test fails rather than skips
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    record = settle_bench.read_record(folder / "settle_up.txt")
    return record, balance.read(folder / balance.RECORD)


@pytest.fixture(scope="module")
def own(schematic_netlist, tmp_path_factory):
    return run(schematic_netlist, tmp_path_factory.mktemp("own") / "run")


@pytest.fixture(scope="module")
def other(schematic_netlist, tmp_path_factory):
    points, _ = held.read_report(held.REPORT)
    values = points[(*OTHER, 1)]
    return run(schematic_netlist, tmp_path_factory.mktemp("other") / "run",
               start=(values["out_cm"], values["cmc"]))


def test_balance_of_the_run_meets_the_cmfb_relation(own):
    _, start = own
    # balance.read has already refused a miss of 2 mV or more
    assert balance.relation_error(start) < 2e-3
    assert start["out_balance"] < start["vcm_level"]


def test_start_from_another_points_balance_fails_the_held_check(own, other):
    record, _ = other
    _, start = own
    offset = settle_bench.cm_offset(record, start)
    with pytest.raises(BalanceError, match="did not start from its own balance"):
        balance.check_held(start["out_balance"] + offset, start, "the read")


@pytest.mark.xfail(reason="the vg switches' channel charge at the rise of phi2 lifts the virtual grounds' "
                          "common mode and moves the output common mode 21 to 35 mV off the balance in the "
                          "first phase 2 on the schematic (doc/integrator.md, Balanced starts); issue 27 "
                          "sizes those switches", strict=False)
def test_start_from_its_own_balance_passes_the_held_check(own):
    record, start = own
    offset = settle_bench.cm_offset(record, start)
    balance.check_held(start["out_balance"] + offset, start, "the read")

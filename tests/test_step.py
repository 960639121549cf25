import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lubeloop import accept, step
from lubeloop.settle import SettleError
from lubeloop.sizing_file import SizingError, read_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "ota.toml"


def test_step_of_the_committed_sizing_at_tt_27(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the step"
    error, size = step.run(SIZING, "tt", 27, workdir=tmp_path)
    # cycle 2 crosses the whole range, -0.3 V to +0.3 V, less the finite gain and parasitics
    assert size == pytest.approx(0.6, abs=0.02)
    assert 0 < error < 0.5


def test_step_netlist_has_every_finger_and_its_junctions():
    _, roles = read_sizing(SIZING)
    text = step.netlist(SIZING)
    assert text.startswith(".subckt ota ") and text.endswith(".ends ota")
    pair = next(line for line in text.splitlines() if line.startswith("xm_pair_p "))
    e = roles["pair"]
    # a drawn finger's drain and source are 0.29 um long, so AD = AS = 0.29 wf
    area = 0.29 * e["wf"]
    assert f"w={e['wf']:.2f} l={e['l']:.2f} ad={area:.4f} as={area:.4f}" in pair
    assert pair.endswith(f"m={e['nf']}")


def test_step_netlist_adds_the_parasitic_model_on_both_sides():
    text = step.netlist(SIZING, {"fold": 60e-15, "out": 20e-15, "vg": 0.0})
    lines = text.splitlines()
    assert "cw_fold_n fold_n vss 60.00f" in lines and "cw_fold_p fold_p vss 60.00f" in lines
    assert "cw_outp outp vss 20.00f" in lines and "cw_outn outn vss 20.00f" in lines
    assert not any(line.startswith("cw_inp") for line in lines)
    with pytest.raises(SettleError):
        step.netlist(SIZING, {"tail": 1e-15})


@pytest.mark.parametrize("own, other", [(22, 33), (33, 22)])
def test_step_netlist_puts_each_coupling_between_its_nets(own, other):
    wiring = {"fold": 60e-15, "out": 20e-15, "vg": 5e-15, "fold_fold": 11e-15,
              "fold_own_out": own * 1e-15, "fold_other_out": other * 1e-15}
    added = [line for line in step.netlist(SIZING, wiring).splitlines() if line.startswith("cw_")]
    assert added == ["cw_fold_n fold_n vss 60.00f", "cw_fold_p fold_p vss 60.00f",
                     "cw_outp outp vss 20.00f", "cw_outn outn vss 20.00f",
                     "cw_inp inp vss 5.00f", "cw_inn inn vss 5.00f",
                     "cw_ff fold_n fold_p 11.00f",
                     f"cw_own_n fold_n outn {own:.2f}f", f"cw_own_p fold_p outp {own:.2f}f",
                     f"cw_other_n fold_n outp {other:.2f}f", f"cw_other_p fold_p outn {other:.2f}f"]


def test_zero_couplings_leave_the_netlist_as_it_was():
    # a model whose couplings are 0 writes the netlist of a model without them
    wiring = dict(accept.read_model(), fold_fold=0.0, fold_own_out=0.0, fold_other_out=0.0)
    grounded = {key: wiring[key] for key in step.WIRED}
    assert step.netlist(SIZING, wiring) == step.netlist(SIZING, grounded)
    assert step.netlist(SIZING, dict(wiring, fold_fold=1e-15)) != step.netlist(SIZING, grounded)


def test_hold_run_swaps_the_clocks_and_the_top_plates():
    body = step.hold_body(step.DECK.read_text().splitlines())
    sources = {line.split()[0]: line for line in body if line[:1] == "v"}
    assert sources["vphi1"].endswith("{period + edge} 1.2)")
    assert sources["vphi2"].endswith("{fall2 + edge} 0)")
    assert not any(line.startswith("+") and "period + rise2" in line for line in body)
    assert not any(line.startswith(step.HOLD_MARK) for line in body)


def test_hold_run_without_its_lines_fails():
    body = [line for line in step.DECK.read_text().splitlines() if not line.startswith(step.HOLD_MARK)]
    with pytest.raises(SettleError, match="hold"):
        step.hold_body(body)


def test_set_params_refuses_a_name_the_deck_lacks():
    with pytest.raises(SettleError, match="nothere"):
        step.set_params(step.DECK.read_text().splitlines(), {"nothere": 1})


def test_step_refuses_a_garbled_sizing(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text(SIZING.read_text().replace("[role.pair]", "[role.pair"))
    with pytest.raises(SizingError):
        step.run(path, "tt", 27, workdir=tmp_path)


def test_step_refuses_a_corner_the_kit_lacks(tmp_path):
    with pytest.raises(SettleError):
        step.run(SIZING, "nokit", 27, workdir=tmp_path)


def test_post_reads_a_written_record_and_fails_on_a_garbled_one(tmp_path, capsys):
    # a first-order step from 0 to 0.6 V with tau = 1 ns starting at the rise of phi2 of cycle 2
    time = np.linspace(0, step.HOLD, 20001)
    diff = np.where(time > step.RISE, 0.6 * (1 - np.exp(-(time - step.RISE) / 1e-9)), 0.0)
    rows = ["time v(outp) time v(outn)"] + [f"{t:.12g} {d / 2:.12g} {t:.12g} {-d / 2:.12g}"
                                            for t, d in zip(time, diff)]
    (tmp_path / "step.txt").write_text("\n".join(rows) + "\n")
    assert step.post([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # exp(-(31.0 - 23.4375) / 1) = 0.0519 %
    assert float(printed["error_pct"]) == pytest.approx(100 * math.exp(-(step.READ - step.RISE) / 1e-9), rel=0.01)
    # a decaying error is largest at the start of the window: exp(-(30.5 - 23.4375) / 1) = 0.0856 %
    first = step.READ - 0.5e-9
    assert float(printed["error_max_pct"]) == pytest.approx(100 * math.exp(-(first - step.RISE) / 1e-9), rel=0.01)
    (tmp_path / "step.txt").write_text("time v(outp)\n1 x\n")
    assert step.post([str(tmp_path)]) == 1
    assert step.post([str(tmp_path / "none")]) == 1



def record_with_tail(share, tail_tau=30e-9):
    """A step from 0 to 0.6 V at the rise of phi2 of cycle 2: a 1 ns main part, and the given
    share of it left to a slow tail."""
    time = np.linspace(0, step.HOLD, 40001)
    after = np.clip(time - step.RISE, 0, None)
    rest = (1 - share) * np.exp(-after / 1e-9) + share * np.exp(-after / tail_tau)
    return time, np.where(time > step.RISE, 0.6 * (1 - rest), 0.0)


def tail_drift_pct(share, tail_tau=30e-9):
    """What the tail moves over the last 10 ns of the hold, in % of the step, by hand."""
    late, end = step.HOLD - 10e-9 - step.RISE, step.HOLD - step.RISE
    return 100 * share * (math.exp(-late / tail_tau) - math.exp(-end / tail_tau))


@pytest.mark.parametrize("share, moves", [(0.0015, False), (0.002, True)])
def test_hold_that_still_moves_just_inside_and_past(share, moves):
    # 0.0088 % and 0.0118 % of the step over the last 10 ns, against 0.01 %
    assert (tail_drift_pct(share) > step.SETTLED_PCT) == moves
    if moves:
        with pytest.raises(SettleError, match="still moves"):
            step.error_of(*record_with_tail(share))
    else:
        assert step.error_of(*record_with_tail(share))[0] > 0

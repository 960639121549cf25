import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lubeloop import step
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
    (tmp_path / "step.txt").write_text("time v(outp)\n1 x\n")
    assert step.post([str(tmp_path)]) == 1
    assert step.post([str(tmp_path / "none")]) == 1

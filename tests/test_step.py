import shutil
from pathlib import Path

import pytest

from lubeloop import step
from lubeloop.settle import SettleError
from lubeloop.sizing_file import SizingError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "ota.toml"


def test_step_of_the_committed_sizing_at_tt_27(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the step"
    error, size = step.run(SIZING, "tt", 27, workdir=tmp_path)
    # cycle 2 crosses the whole range, -0.3 V to +0.3 V, less the finite gain and parasitics
    assert size == pytest.approx(0.6, abs=0.02)
    assert 0 < error < 0.5


def test_step_netlist_has_every_finger_and_its_junctions():
    text = step.netlist(SIZING)
    assert text.startswith(".subckt ota ") and text.endswith(".ends ota")
    pair = next(line for line in text.splitlines() if line.startswith("xm_pair_p "))
    assert "w=5.00 l=0.35 ad=1.4500 as=1.4500" in pair and pair.endswith("m=16")


def test_step_refuses_a_garbled_sizing(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text(SIZING.read_text().replace("[role.pair]", "[role.pair"))
    with pytest.raises(SizingError):
        step.run(path, "tt", 27, workdir=tmp_path)


def test_step_refuses_a_corner_the_kit_lacks(tmp_path):
    with pytest.raises(SettleError):
        step.run(SIZING, "nokit", 27, workdir=tmp_path)

import shutil
from pathlib import Path

import pytest

from lubeloop import accept
from lubeloop.settle import SettleError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "ota.toml"


def test_hold_loop_deck_drops_cs():
    text = accept.loop_deck(".subckt ota\n.ends ota", "tt", 27, hold=True)
    assert ".param cs = 1f" in text and ".param cs = 0.75p" not in text
    assert ".param cs = 0.75p" in accept.loop_deck(".subckt ota\n.ends ota", "tt", 27)


def test_hold_loop_deck_without_the_cs_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "loopgain.sp"
    deck.write_text(accept.DECK.read_text().replace(accept.CS_LINE, ".param cs = 0.7p"))
    monkeypatch.setattr(accept, "DECK", deck)
    with pytest.raises(SettleError):
        accept.loop_deck(".subckt ota\n.ends ota", "tt", 27, hold=True)


def test_both_loops_at_tt_27_match_the_committed_report(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the loops"
    row = next(line for line in (ROOT / "design" / "ota_loops.txt").read_text().splitlines()
               if line.startswith("| tt 27 |"))
    a0, fc2, pm2, fc1, pm1 = (float(cell) for cell in row.strip().strip("|").split("|")[1:])
    two = accept.loop(SIZING, "tt", 27, workdir=tmp_path)
    one = accept.loop(SIZING, "tt", 27, hold=True, workdir=tmp_path)
    assert two["a0_db"] == pytest.approx(a0, abs=0.05)
    assert two["ugf_hz"] / 1e6 == pytest.approx(fc2, abs=0.5)
    assert one["ugf_hz"] / 1e6 == pytest.approx(fc1, abs=0.5) and one["pm_deg"] == pytest.approx(pm1, abs=0.05)
    # Cs off the virtual ground raises beta, so the hold loop crosses over higher
    assert one["ugf_hz"] > 2 * two["ugf_hz"]

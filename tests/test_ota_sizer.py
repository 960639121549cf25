import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lubeloop import accept, gmid, ota, ota_sizer, requirements
from lubeloop.settle import two_pole_error

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def inputs():
    return ota_sizer.read_inputs(requirements.OUTPUT, gmid.FOLDER, accept.MODEL)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "lubeloop.ota_sizer", *map(str, arguments)],
                          capture_output=True, text=True, timeout=300, cwd=ROOT)


# inputs that must stop the sizer with a clear message

def test_garbled_requirements_stop_the_sizer(tmp_path):
    bad = tmp_path / "requirements.toml"
    bad.write_text(requirements.OUTPUT.read_text().replace("[capacitors]", "[capacitors"))
    result = run("--requirements", bad, "--sizing", tmp_path / "ota.toml", "--report", tmp_path / "r.txt")
    assert result.returncode == 2
    assert "ota_sizer: error: requirements:" in result.stderr
    assert not (tmp_path / "ota.toml").exists()


def test_requirements_without_cs_stop_the_sizer(tmp_path):
    bad = tmp_path / "requirements.toml"
    bad.write_text("\n".join(line for line in requirements.OUTPUT.read_text().splitlines()
                             if not line.startswith("cs_pf")))
    with pytest.raises(ota_sizer.SearchError, match="cs_pf"):
        ota_sizer.read_inputs(bad, gmid.FOLDER, accept.MODEL)


def test_garbled_table_stops_the_sizer(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(gmid.FOLDER, folder)
    victim = next(folder.glob("gmid_nfet_01v8_lvt*.npz"))
    victim.write_bytes(victim.read_bytes()[:1000])
    result = run("--tables", folder, "--sizing", tmp_path / "ota.toml", "--report", tmp_path / "r.txt")
    assert result.returncode == 2
    assert "ota_sizer: error: tables:" in result.stderr


def test_missing_table_stops_the_sizer(tmp_path):
    with pytest.raises(ota_sizer.SearchError, match="tables"):
        ota_sizer.read_inputs(requirements.OUTPUT, tmp_path, accept.MODEL)


def test_garbled_parasitic_model_stops_the_sizer(tmp_path):
    bad = tmp_path / "wiring.toml"
    bad.write_text("[wiring_ff]\nfold = 60\nout = -1\nvg = 0\n")
    with pytest.raises(ota_sizer.SearchError, match="out"):
        ota_sizer.read_inputs(requirements.OUTPUT, gmid.FOLDER, bad)


# sizes from a structure

def test_build_gives_every_role_with_its_kind(inputs):
    _, table, _ = inputs
    roles = ota_sizer.build(ota_sizer.Structure(), 160, 100, table)
    kinds = {d.role: d.kind for d in ota.devices("nmos")}
    assert set(roles) == set(kinds) == set(ota_sizer.ROLES)
    assert all(roles[r]["kind"] == kinds[r] for r in roles)


def test_pair_width_by_hand(inputs):
    # W = ID / (ID/W at the structure's gm/ID, L and VDS = 0.4 V at tt 27 C), split into 4k fingers
    _, table, _ = inputs
    s = ota_sizer.Structure()
    roles = ota_sizer.build(s, 160, 100, table)
    density = table.lookup(ota.NFET, "tt", 27, s.l_pair, gm_id=s.gmid_pair, vds=0.4)["id_w"]
    pair = roles["pair"]
    assert pair["wf"] * pair["nf"] == pytest.approx(160e-6 / density, rel=0.01)
    assert pair["nf"] % 4 == 0 and pair["wf"] <= 5.0


def test_mirrors_keep_their_currents_and_share_length_and_finger(inputs):
    _, table, _ = inputs
    s = ota_sizer.Structure()
    roles = ota_sizer.build(s, 160, 100, table)
    for main, bias, target in (("tail", "b_nsink", 320), ("src", "b_psrc", 260)):
        assert roles[main]["l"] == roles[bias]["l"] and roles[main]["wf"] == roles[bias]["wf"]
        ratio = roles[main]["nf"] / roles[bias]["nf"]
        assert roles[main]["current"] == pytest.approx(s.ibb * ratio)
        assert roles[main]["current"] == pytest.approx(target, rel=ota_sizer.MIRROR_ERROR)


def test_supply_by_hand(inputs):
    _, table, _ = inputs
    roles = ota_sizer.build(ota_sizer.Structure(ibb=5.0), 160, 100, table)
    # both folding sources, the 10 uA into ibias and four 5 uA branches
    assert ota_sizer.supply_of(roles) == pytest.approx(2 * roles["src"]["current"] + 10 + 4 * 5)


# the screen's settling bound

def test_settle_bound_holds_the_two_pole_step_and_falls_with_the_window():
    for window in (4.0, 5.71, 7.0):
        assert ota_sizer.settle_bound(160e6, 65, window) >= abs(two_pole_error(160e6, 65, window * 1e-9)) * 100
    assert ota_sizer.settle_bound(160e6, 65, 7.0) < ota_sizer.settle_bound(160e6, 65, 5.71)


def test_window_inverts_the_bound():
    window = ota_sizer._window(120e6, 70, 0.3)
    assert ota_sizer.settle_bound(120e6, 70, window) == pytest.approx(0.3, rel=0.01)
    assert ota_sizer._window(120e6, 70, 0.0) is None
    assert ota_sizer._window(120e6, 95, 0.3) is None


# picks of the report, in both orders

def _history(supplies, failures=()):
    rows = []
    for k, supply in enumerate(supplies):
        points = {p: {"supply_ua": supply} for p in accept.POINTS}
        rows.append({"figures": {"points": points, "failures": list(failures[k]) if failures else []}})
    return rows


def test_accepted_puts_the_least_simulated_supply_first_in_both_orders():
    assert ota_sizer.accepted(_history([540.0, 530.0]))[0]["figures"]["points"][("tt", 27)]["supply_ua"] == 530
    assert ota_sizer.accepted(_history([530.0, 540.0]))[0]["figures"]["points"][("tt", 27)]["supply_ua"] == 530


def test_accepted_skips_a_point_that_misses_a_row():
    history = _history([500.0, 540.0], failures=[["step_pct 0.4 over 0.35"], []])
    assert [h["figures"]["points"][("tt", 27)]["supply_ua"] for h in ota_sizer.accepted(history)] == [540.0]


def _figures(**changes):
    row = {"pm2_deg": 70.0, "pm1_deg": 45.0, "ring_pct": 0.01, "a0_db": 48.0, "margin_v": 0.08,
           "swing_margin_v": 0.03, "supply_ua": 540.0}
    points = {p: dict(row) for p in accept.POINTS}
    figures = {"points": points, "step_pct": 0.2, "noise_uv": 58.0}
    for key, value in changes.items():
        if key in figures:
            figures[key] = value
        else:
            points[("ss", 125)][key] = value
    return figures


def test_worst_rows_put_the_least_slack_first_in_both_orders():
    near_a0 = ota_sizer.worst_rows(_figures(a0_db=47.1, pm2_deg=66.0))
    near_pm = ota_sizer.worst_rows(_figures(a0_db=48.0, pm2_deg=65.2))
    assert near_a0[0][1] == "A0 dB" and near_pm[0][1] == "PM2 deg"


# the committed sizing and its acceptance report (design/ota_accept.txt, make accept)

ACCEPT_REPORT = ROOT / "design" / "ota_accept.txt"


def _device_margins():
    return accept.device_margins(ACCEPT_REPORT)


def test_committed_report_has_every_device_at_nine_points():
    rows = _device_margins()
    assert set(rows) == {d.name for d in ota.devices("nmos")}
    assert all(len(v) == 9 for v in rows.values())


def test_committed_signal_path_is_saturated():
    rows = _device_margins()
    assert min(min(v) for name, v in rows.items() if name.startswith("m_")) >= 0


def test_committed_bias_is_saturated():
    # mb_pcas at ff 125 C and mb_pdmir at ss -40 C left saturation in the first OTA
    rows = _device_margins()
    assert min(min(v) for name, v in rows.items() if name.startswith("mb_")) >= 0


def test_committed_sizing_meets_every_acceptance_row():
    text = ACCEPT_REPORT.read_text()
    assert "Rows missed: none." in text


def test_committed_report_is_of_the_committed_sizing():
    # the acceptance report names the sizing it ran, and the sizing names the sizer
    assert ACCEPT_REPORT.read_text().startswith("# generated by lubeloop.accept (python3 -m lubeloop.accept design/ota.toml)")
    assert ota_sizer.SIZING.read_text().startswith("# generated by lubeloop.ota_sizer")

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from lubeloop import integrator_sizer as sizer
from lubeloop import loop
from lubeloop.gmid import Table
from lubeloop.integrator_sizing import read_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "integrator_sizer"
TABLES = ROOT / "tables"


@pytest.fixture(scope="module")
def table():
    return Table()


@pytest.fixture(scope="module")
def inputs(table):
    return sizer.read_inputs(sizer.REQUIREMENTS, sizer.OTA, table)


@pytest.fixture(scope="module")
def design(table):
    return sizer.design(tables=table)


# capacitor array

def test_ci_is_the_nearest_count():
    got = sizer.array(2.9908, 5)
    assert got["ci_units"] == 10
    assert got["ratio"] == pytest.approx(3.1)


@pytest.mark.parametrize("ratio,tolerance,passes", [
    (2.9908, 3.66, True),       # +3.65 %
    (2.9908, 3.64, False),
    (3.2, 3.13, True),          # -3.125 %
    (3.2, 3.12, False),
])
def test_ratio_tolerance_edges(ratio, tolerance, passes):
    if passes:
        sizer.array(ratio, tolerance)
    else:
        with pytest.raises(sizer.CheckFailed, match="outside"):
            sizer.array(ratio, tolerance)


# worst-point pick

def test_worst_both_orders():
    low, high = ("ff", -40), ("ss", 125)
    assert sizer.worst({low: 1.0, high: 2.0}) == (high, 2.0)
    assert sizer.worst({high: 2.0, low: 1.0}) == (high, 2.0)
    assert sizer.worst({low: 2.0, high: 1.0}) == (low, 2.0)


def test_worst_path_is_by_ratio_both_orders():
    # the larger time constant has the larger window, so it is not the worst
    a, b = ("ss", 125), ("tt", 27)
    assert sizer.worst_path({a: (2.0, 10.0), b: (1.0, 2.0)})[0] == b
    assert sizer.worst_path({b: (1.0, 2.0), a: (2.0, 10.0)})[0] == b


@pytest.mark.parametrize("figures", [{}, {("tt", 27): math.nan}, {("tt", 27): 1.0, ("ss", 27): math.inf}])
def test_worst_rejects_missing_figures(figures):
    with pytest.raises(sizer.SizerError):
        sizer.worst(figures)


# CMFB share

def test_cmfb_share_edges():
    assert sizer.cmfb_share(70, 30) == pytest.approx(0.3)
    with pytest.raises(sizer.CheckFailed, match="under 30"):
        sizer.cmfb_share(70.1, 29.9)
    with pytest.raises(sizer.CheckFailed):
        sizer.cmfb_share(90, 10)


def test_committed_ota_share(design):
    assert design.share == pytest.approx(40 / 90)


# leak cases

def _charge_case(design):
    charges = [x for x in design.leaks if x.case.charge == "cmc"]
    return max(charges, key=lambda x: x.error)


@pytest.mark.parametrize("scale,passes", [(1.001, True), (0.999, False)])
def test_leak_just_past_its_limit_fails(design, inputs, table, scale, passes):
    # a charge case cannot be mended by widening a holder, so its limit alone decides
    case = _charge_case(design)
    trial = sizer.Sizer(inputs, table)
    trial.cm_limit = case.error * scale
    if passes:
        trial.close_switches()
    else:
        with pytest.raises(sizer.CheckFailed, match=re.escape(case.case.name)):
            trial.close_switches()


def test_holder_wider_than_allowed_fails(design, inputs, table, monkeypatch):
    monkeypatch.setattr(sizer, "WIDTH_MAX", design.widths["refn"] * 0.99)
    with pytest.raises(sizer.CheckFailed, match="T-switch"):
        sizer.Sizer(inputs, table).close_switches()


def test_leak_levels_in_both_orders(design, inputs, table):
    trial = sizer.Sizer(inputs, table)
    case = next(c for c in trial.leak_cases() if c.key == "input_refn")
    reverse = dataclasses.replace(case, sides=(tuple(reversed(case.sides[0])), case.sides[1]))
    ahead, behind = trial.leak(case, design.widths), trial.leak(reverse, design.widths)
    assert ahead.error == behind.error and ahead.sides == behind.sides == (0.825, 0.3)
    # refn holds the plate: the high input end leaks most; refp: the low end
    assert ahead.ends[1] > ahead.ends[0]
    refp = trial.leak(next(c for c in trial.leak_cases() if c.key == "input_refp"), design.widths)
    assert refp.ends[0] > refp.ends[1]


def test_leak_limits():
    assert sizer.leak_limits(0.6) == (pytest.approx(0.84e-3), pytest.approx(10e-3))


def test_leaks_are_worst_hot_and_fast(design):
    assert len(design.leaks) == 12
    assert {x.point for x in design.leaks} == {("ff", 125)}


def test_off_current_interpolation_lies_above(inputs, table):
    # between the 0.3 and 0.6 V slices the current is convex, so the line reads no lower than
    # the slice below and no higher than the slice above
    trial = sizer.Sizer(inputs, table)
    _, slices = table.switch("ff", 125, 0.3)
    middle = trial.ioff(("ff", 125), 0.3, 0.45)
    assert slices[2] < middle < slices[3]
    assert middle == pytest.approx((slices[2] + slices[3]) / 2)
    # under 0.15 V the next slice up is read
    assert trial.ioff(("ff", 125), 0.3, 0.05) == pytest.approx(slices[1])


@pytest.mark.parametrize("kind,node", [(sizer.NFET, 0.3), (sizer.PFET, 0.9)])
def test_lvt_ron_between_the_body_slices(inputs, table, kind, node):
    # both reference switches sit 0.3 V from their body, two thirds of the way to the 0.45 V slice
    trial = sizer.Sizer(inputs, table)
    data = np.load(TABLES / f"gmid_{kind}.npz")
    for point in (("ss", -40), ("ss", 125), ("ff", 125)):
        got = trial.lvt_ron(kind, point, node)
        assert got == pytest.approx(_ron_by_hand(data, *point, 0.3), rel=1e-9)
        assert _ron_by_hand(data, *point, 0) < got < _ron_by_hand(data, *point, 0.45)


def test_lvt_ron_past_the_body_slices_fails(inputs, table):
    trial = sizer.Sizer(inputs, table)
    trial.lvt_ron(sizer.NFET, ("ss", 125), 0.45)
    with pytest.raises(sizer.TableRangeError, match="VSB"):
        trial.lvt_ron(sizer.NFET, ("ss", 125), 0.46)
    trial.lvt_ron(sizer.PFET, ("ss", 125), 0.75)
    with pytest.raises(sizer.TableRangeError, match="VSB"):
        trial.lvt_ron(sizer.PFET, ("ss", 125), 0.74)


def test_outside_the_table_fails(table, monkeypatch):
    monkeypatch.setattr(sizer, "OUTPUT_RANGE", (0.25, 0.9))
    with pytest.raises(sizer.SizerError, match="outside the table"):
        sizer.design(tables=table)


# layout constraints

@pytest.mark.parametrize("first,second", [(55.0, 135.5), (135.5, 55.0), (0.1, 0.1), (10.0, 10.01)])
def test_shared_fingers_both_orders(first, second):
    wf, nf_first, nf_second = sizer.shared_fingers(first, second)
    assert (wf, nf_second, nf_first) == sizer.shared_fingers(second, first)
    assert nf_first % 2 == 0 and nf_second % 2 == 0
    assert sizer.WF_MIN <= wf <= sizer.WF_MAX
    assert wf * nf_first >= first - 1e-9 and wf * nf_second >= second - 1e-9
    # no other common finger covers both with less width
    for cents in range(42, 501):
        other = cents / 100
        total = other * sum(2 * math.ceil(round(max(w, 0.42) / other / 2, 9)) for w in (first, second))
        assert total >= wf * (nf_first + nf_second) - 1e-6


def test_shared_fingers_rejects_nan():
    with pytest.raises(sizer.CheckFailed):
        sizer.shared_fingers(math.nan, 1.0)


def test_design_meets_the_layout(design):
    roles = design.roles()
    sizer.check_layout(roles)
    vcmi, vg = roles["vcmi"], roles["vg"]
    assert vcmi[1:3] == vg[1:3] and vcmi[3] % 2 == 0 and vg[3] % 2 == 0
    for gate in sizer.SINGLE_FINGER:
        assert roles[f"{gate}_n"][3] == roles[f"{gate}_p"][3] == 1
    # the roles read back from the file as they were checked
    sizes = read_sizing(sizer.OUTPUT)["role"]
    for role, (kind, l, wf, nf) in roles.items():
        assert (sizes[role]["l"], sizes[role]["wf"], sizes[role]["nf"]) == (l, wf, nf)


def _changed(roles, role, **values):
    kind, l, wf, nf = roles[role]
    new = {"kind": kind, "l": l, "wf": wf, "nf": nf, **values}
    return dict(roles, **{role: (new["kind"], new["l"], new["wf"], new["nf"])})


@pytest.mark.parametrize("role,values,passes", [
    ("clock_p", {"wf": 5.0}, True),
    ("clock_p", {"wf": 5.01}, False),
    ("clock_n", {"nf": 7}, True),
    ("refn", {"wf": 0.42}, True),
    ("refn", {"wf": 0.41}, False),
    ("cmfb_out", {"wf": 0.415}, False),
    ("input", {"l": 0.505}, False),
    ("nand2_n", {"wf": 5.0}, True),
    ("nand2_n", {"wf": 5.01}, False),
    ("nor2_p", {"nf": 2}, False),
    ("inverter_n", {"nf": 2}, False),
    ("refp", {"nf": 0}, False),
    ("refp", {"nf": 2.0}, False),
    ("refp", {"wf": math.nan}, False),
    ("refp", {"wf": "wide"}, False),
    ("vcmi", {"nf": 13}, False),
    ("vg", {"nf": 27}, False),
])
def test_layout_limits(design, role, values, passes):
    roles = _changed(design.roles(), role, **values)
    if passes:
        sizer.check_layout(roles)
    else:
        with pytest.raises(sizer.CheckFailed, match=role):
            sizer.check_layout(roles)


@pytest.mark.parametrize("role,key,step", [("vcmi", "wf", -0.01), ("vg", "wf", -0.01),
                                           ("vcmi", "l", 0.01), ("vg", "l", 0.01)])
def test_shared_diffusion_needs_equal_shapes_both_orders(design, role, key, step):
    roles = design.roles()
    kind, l, wf, nf = roles[role]
    roles = _changed(roles, role, **{key: round({"l": l, "wf": wf}[key] + step, 2)})
    with pytest.raises(sizer.CheckFailed, match="share one diffusion"):
        sizer.check_layout(roles)


def test_layout_missing_role_fails(design):
    roles = design.roles()
    del roles["nor2_p"]
    with pytest.raises(sizer.CheckFailed, match="nor2_p"):
        sizer.check_layout(roles)


def _edge_for_five_um(design, inputs, table, monkeypatch):
    # the nor2 edge limit at which its PMOS, left uncapped, needs exactly one 5 um finger
    trial = sizer.Sizer(inputs, table)
    ratio = trial.mobility_ratio()
    low, high = 20e-12, 150e-12
    with monkeypatch.context() as patch:
        patch.setattr(sizer, "WF_MAX", math.inf)
        for _ in range(30):
            middle = (low + high) / 2
            patch.setitem(sizer.EDGES, "nor2", middle)
            _, p = trial.size_gate("nor2", design.widths, {}, ratio)
            low, high = (middle, high) if p > 5.0 else (low, middle)
    return high


@pytest.mark.parametrize("scale,capped,missed", [(1.01, False, False), (0.99, True, None), (0.7, True, True)])
def test_single_finger_cap_is_a_miss_not_a_failure(design, inputs, table, tmp_path, monkeypatch, capsys,
                                                    scale, capped, missed):
    # Just past the cap the NMOS, sized again for its own edge, sheds enough drain that the
    # rise may still be met, so there the miss must follow from the rise figure.
    edge = _edge_for_five_um(design, inputs, table, monkeypatch) * scale
    monkeypatch.setitem(sizer.EDGES, "nor2", edge)
    result = sizer.design(tables=table)
    n, p = result.gates["nor2"]
    assert (p == 5.0) == capped and p <= 5.0 and n < 5.0
    (_, fall), (_, rise) = result.timing["nor2"]
    assert fall <= edge * (1 + 1e-5)
    if missed is None:
        missed = rise > edge * (1 + 1e-5)
    assert (rise > edge * (1 + 1e-5)) == missed
    assert [m.split(" ps")[0].rsplit(" ", 1)[0] for m in result.misses] == (["nor2 rise"] if missed else [])
    args = ["--output", str(tmp_path / "out.toml"), "--report", str(tmp_path / "out.txt")]
    assert sizer.main(args) == 0
    assert ("miss: nor2 rise" in capsys.readouterr().out) == missed
    assert ("miss: nor2 rise" in (tmp_path / "out.txt").read_text()) == missed
    sizer.check_layout(result.roles())


def test_edge_over_its_limit_fails_unless_held(design):
    timing = dict(design.timing)
    (point, fall), rise = timing["clock"]
    timing["clock"] = ((point, sizer.EDGES["clock"] * 1.001), rise)
    with pytest.raises(sizer.CheckFailed, match="clock: fall"):
        sizer.edge_misses(design.gates, timing)
    assert sizer.edge_misses(design.gates, design.timing) == []


@pytest.mark.xfail(strict=True, reason="the switch drivers draw 150.3 uA from vdd at ff 125 C, "
                                       "over the 30 to 60 uA budgeted")
def test_supply_inside_the_budget(design):
    assert sizer.PLAN_SUPPLY_UA[0] <= design.supply["vdd_ua"] <= sizer.PLAN_SUPPLY_UA[1]


# inputs that are missing or garbled

def _edited(tmp_path, source, pattern, replacement, name):
    text = Path(source).read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.M)
    assert changed != text
    path = tmp_path / name
    path.write_text(changed)
    return path


@pytest.mark.parametrize("which", ["requirements missing", "requirements garbled", "no phi1 fall",
                                   "ota missing", "no vcmi", "no cmfb current", "units"])
def test_bad_inputs_fail(tmp_path, table, which):
    requirements, ota = sizer.REQUIREMENTS, sizer.OTA
    if which == "requirements missing":
        requirements = tmp_path / "none.toml"
    elif which == "requirements garbled":
        requirements = CASES / "requirements_garbled.toml"
    elif which == "no phi1 fall":
        requirements = _edited(tmp_path, requirements, r"^phi1_fall_ns = .*$", "", "requirements.toml")
    elif which == "units":
        requirements = _edited(tmp_path, requirements, r"^units = 31$", "units = 32", "requirements.toml")
    elif which == "ota missing":
        ota = tmp_path / "none.toml"
    elif which == "no vcmi":
        ota = _edited(tmp_path, ota, r"^vcmi = .*$", "", "ota.toml")
    elif which == "no cmfb current":
        ota = _edited(tmp_path, ota, r"(\[role\.cmfb\](?:\n[^\[]*?))^current = .*$", r"\1", "ota.toml")
    with pytest.raises(sizer.SizerError):
        sizer.design(requirements, ota, table)
    args = ["--requirements", str(requirements), "--ota", str(ota),
            "--output", str(tmp_path / "out.toml"), "--report", str(tmp_path / "out.txt")]
    assert sizer.main(args) == 2
    assert not (tmp_path / "out.toml").exists()


# hand calculations

def _index(data, corner, temp):
    return list(data["corners"]).index(corner), list(data["temps"]).index(temp)


def _ron_by_hand(data, corner, temp, vsb):
    # gate at the rail, source 0.3 V from it, 50 mV across; a line between the VSB slices
    c, t = _index(data, corner, temp)
    vgs = list(np.round(data["vgs"], 3)).index(0.9)
    ends = [max(0.05 / float(data["id"][c, t, 0, b, 0, vgs]), 1 / float(data["gds"][c, t, 0, b, 0, vgs]))
            for b in (0, 1)]
    return ends[0] + (ends[1] - ends[0]) * vsb / 0.45


def test_refn_rc_by_hand(design):
    # refn at ss 125 C: source at 0.3 V, so VGS = 0.9 V and VSB = 0.3 V
    lvt = np.load(TABLES / "gmid_nfet_01v8_lvt.npz")
    pmos = np.load(TABLES / "gmid_pfet_01v8_lvt.npz")
    native = np.load(TABLES / "gmid_nfet_03v3_nvt.npz")
    c, t = _index(lvt, "ss", 125)
    w = design.widths
    resistance = _ron_by_hand(lvt, "ss", 125, 0.3) / w["refn"]

    unit = 23.943e-15 * loop.mim_capacitance(3.31, "high") / loop.mim_capacitance(3.31, "nom")
    plate = (unit + float(np.max(lvt["cdd"][c, t, 0, 0, 0])) * 1e-15 * w["refn"]
             + float(pmos["cdd"][c, t, 0, 0, 0, 0]) * 1e-15 * w["refp"]
             + float(native["cdd"][c, t, 0, 0, 0, 0]) * 1e-15 * w["input"])
    tau, limit = design.constants["refn"][("ss", 125)]
    assert tau == pytest.approx(resistance * plate, rel=1e-3)
    assert limit == pytest.approx(0.15e-9)


def test_vg_rc_by_hand(design):
    native = np.load(TABLES / "gmid_nfet_03v3_nvt.npz")
    c, t = _index(native, "ss", 125)
    node = list(np.round(native["nodes"], 3)).index(0.9)
    w = design.widths
    resistance = float(native["ron_w"][c, t, node]) / w["vg"]
    unit = 23.943e-15 * loop.mim_capacitance(3.31, "high") / loop.mim_capacitance(3.31, "nom")
    cdd = native["cdd"][c, t, 0, 0, 0]
    plate = 31 * unit + (float(np.max(cdd)) * w["vg"] + float(cdd[0]) * w["vcmi"]) * 1e-15
    tau, _ = design.constants["vg"][("ss", 125)]
    assert tau == pytest.approx(resistance * plate, rel=1e-3)


def test_toggle_current_by_hand():
    # 1 pF at 1.2 V and 64 MHz
    assert sizer.toggle_current(1e-12, 64e6) == pytest.approx(76.8e-6)


def test_refn_gates_current_by_hand(design):
    # 31 NOR gates each charge one refn gate, their own output drains and a wire every period
    point = design.supply["point"]
    lvt = np.load(TABLES / "gmid_nfet_01v8_lvt.npz")
    pmos = np.load(TABLES / "gmid_pfet_01v8_lvt.npz")
    c, t = _index(lvt, *point)
    vgs = np.asarray(lvt["vgs"], float)
    cgg = np.asarray(lvt["cgg"][c, t, 0, 0, 0], float)
    top = vgs <= 0.9 + 1e-9
    gate = (np.trapezoid(cgg[top], vgs[top]) + cgg[0] * 0.3) / 1.2 * 1e-15
    n, p = design.gates["nor2"]
    drains = (2 * n * float(lvt["cdd"][c, t, 0, 0, 0, 0]) + p * float(pmos["cdd"][c, t, 0, 0, 0, 0])) * 1e-15
    charge = 31 * (design.widths["refn"] * gate + 2e-15 + drains)
    assert design.supply["vdd"]["refn gates (31 NOR2)"] == pytest.approx(charge, rel=1e-3)
    total = sum(design.supply["vdd"].values())
    assert design.supply["vdd_ua"] == pytest.approx(total * 1.2 * 64e6 * 1e6, rel=1e-6)


# committed files

def test_committed_files_are_what_the_sizer_gives(design):
    text = sizer.OUTPUT.read_text()
    assert text.splitlines()[0].startswith("# generated by lubeloop.integrator_sizer")
    assert text == sizer.render_sizing(design)
    assert sizer.REPORT.read_text() == sizer.render_report(design)
    sizes = read_sizing(sizer.OUTPUT)
    assert sizes["array"]["ci_units"] == design.array["ci_units"]
    assert sizes["role"]["refn"]["wf"] * sizes["role"]["refn"]["nf"] == pytest.approx(design.widths["refn"])


def test_check_fails_on_a_stale_file(tmp_path):
    stale = tmp_path / "integrator.toml"
    stale.write_text(sizer.OUTPUT.read_text().replace("ci_units = 10", "ci_units = 11"))
    report = tmp_path / "report.txt"
    report.write_text(sizer.REPORT.read_text())
    assert sizer.main(["--check", "--output", str(stale), "--report", str(report)]) == 1


def test_input_leak_by_hand(design):
    # input switch open at ff 125 C with the input at 0.825 V and the plate held at refn (0.3 V)
    native = np.load(TABLES / "gmid_nfet_03v3_nvt.npz")
    lvt = np.load(TABLES / "gmid_nfet_01v8_lvt.npz")
    c, t = _index(native, "ff", 125)
    slices = native["ioff"][c, t, 0].astype(float)        # node 0.3 V at 0.01, 0.15, 0.3, 0.6 V
    current = (slices[2] + (0.525 - 0.3) / 0.3 * (slices[3] - slices[2])) * design.widths["input"]
    resistance = _ron_by_hand(lvt, "ff", 125, 0.3) / design.widths["refn"]
    leak = next(x for x in design.leaks if x.case.key == "input_refn")
    assert leak.current == pytest.approx(current, rel=1e-3)
    assert leak.error == pytest.approx(current * resistance, rel=1e-3)
    assert leak.limit == pytest.approx(0.84e-3)


def test_nand_fall_by_hand(design):
    # NAND2 pulling the refp gate down at ss 125 C through its two NMOS in series
    lvt = np.load(TABLES / "gmid_nfet_01v8_lvt.npz")
    pmos = np.load(TABLES / "gmid_pfet_01v8_lvt.npz")
    c, t = _index(lvt, "ss", 125)
    short, long = float(lvt["id"][c, t, 0, 0, -1, -1]), float(lvt["id"][c, t, 1, 0, -1, -1])
    power = math.log(short / long) / math.log(0.5 / 0.35)
    drive = short * min(0.35 / 0.15, (0.35 / 0.15) ** power)
    n, p = design.gates["nand2"]
    vgs = np.asarray(pmos["vgs"], float)
    cgg = np.asarray(pmos["cgg"][c, t, 0, 0, 0], float)
    top = vgs <= 0.9 + 1e-9
    gate = (np.trapezoid(cgg[top], vgs[top]) + cgg[0] * 0.3) / 1.2 * 1e-15
    load = (design.widths["refp"] * gate + 2e-15
            + (2 * p * float(pmos["cdd"][c, t, 0, 0, 0, 0]) + n * float(lvt["cdd"][c, t, 0, 0, 0, 0])) * 1e-15)
    fall = 0.8 * load * 1.2 / (drive * n / 2)
    (point, figure), _ = design.timing["nand2"]
    assert point == ("ss", 125)
    assert figure == pytest.approx(fall, rel=1e-3)

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lubeloop import loopgain
from lubeloop.loopgain import BenchError, measure, tian

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loopgain.sp"
POST = ROOT / "benches" / "loopgain_post.py"
LINEAR_OTA = ROOT / "tests" / "cases" / "loopgain" / "ota_linear.sp"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_params(path):
    params = {}
    for line in path.read_text().splitlines():
        found = re.match(r"\.param\s+(\w+)\s*=\s*([-+\d.e]+)(meg|[fpnumkg])?\s*$", line.strip(), re.I)
        if found:
            name, number, suffix = found.groups()
            params[name.lower()] = float(number) * SUFFIX.get((suffix or "").lower(), 1)
    return params


# synthetic bench output

FREQ = np.logspace(1, 10, 9 * 40 + 1)


def two_pole(f, t0=300.0, p1=2e6, p2=8e8):
    s = 1j * f
    return t0 / ((1 + s / p1) * (1 + s / p2))


def write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.atleast_1d(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{x:.12e}" for x in row) for row in np.array(data).T]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_bench(folder, t=None, freq=FREQ, op=None, a_ota=1000.0, ya_zb=0.12 + 0.03j):
    """Files as benches/loopgain.sp writes them, for a chosen loop gain T.

    The two sides of the break follow the model in lubeloop.loopgain, with the
    forward gain A = T (1 + Ya Zb).
    """
    t = two_pole(freq) if t is None else t
    a = t * (1 + ya_zb)
    v1 = 1 / (1 + a + ya_zb)
    i2 = (1 + a) / (1 + a + ya_zb)
    point = {"vdd": 1.2, "v(vdd)": 1.2, "v(vgp)": 0.9, "v(vgn)": 0.9, "v(inp)": 0.9, "v(inn)": 0.9,
             "v(outp)": 0.6, "v(outn)": 0.6, "v(cmc)": 0.7, "v(cmb)": 0.65, "v(vcmi)": 0.9}
    point.update(op or {})
    write_table(folder / loopgain.OP_FILE, point)
    write_table(folder / loopgain.VOLTAGE_FILE, {
        "frequency": freq, "v(inp)": v1 / 2, "v(inn)": -v1 / 2,
        "v(outp)": a_ota * v1 / 2, "v(outn)": -a_ota * v1 / 2})
    write_table(folder / loopgain.CURRENT_FILE, {
        "frequency": freq, "i(vxp)": i2 / 2, "i(vxn)": -i2 / 2})
    return folder


def exact_crossing(t_of_f, low=1e3, high=1e10):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(t_of_f(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + np.degrees(np.angle(t_of_f(low)))


# Tian's formula

def test_tian_gives_return_ratio_not_voltage_ratio():
    a = np.array([1e3, 20 - 5j, 0.5j])
    ya, zb = np.array([2e-4j, 1e-4 + 3e-4j, 1e-3]), np.array([1e3, 500 - 200j, 800j])
    v1 = 1 / (1 + a + ya * zb)
    i2 = (1 + a) / (1 + a + ya * zb)
    np.testing.assert_allclose(tian(v1, i2), a / (1 + ya * zb), rtol=1e-12)
    assert not np.allclose(1 / v1 - 1, a / (1 + ya * zb), rtol=1e-3)


def test_synthetic_bench(tmp_path):
    figures = measure(write_bench(tmp_path))
    ugf, pm = exact_crossing(two_pole)
    assert figures["a0_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["t0_db"] == pytest.approx(20 * np.log10(300), abs=1e-3)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.002)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert figures["vgp_offset_mv"] == pytest.approx(0, abs=1e-9)


# operating point

@pytest.mark.parametrize("side", ["v(vgp)", "v(vgn)"])
@pytest.mark.parametrize("offset", [10.5e-3, -10.5e-3])
def test_virtual_ground_just_past_limit_fails(tmp_path, side, offset):
    with pytest.raises(BenchError, match=f"{side[2:5]} is"):
        measure(write_bench(tmp_path, op={side: 0.9 + offset}))


@pytest.mark.parametrize("offsets", [(9.5e-3, -3e-3), (-3e-3, 9.5e-3)])
def test_virtual_ground_just_inside_limit_passes(tmp_path, offsets):
    figures = measure(write_bench(tmp_path, op={"v(vgp)": 0.9 + offsets[0], "v(vgn)": 0.9 + offsets[1]}))
    assert figures["vgp_offset_mv"] == pytest.approx(offsets[0] * 1e3)
    assert figures["vgn_offset_mv"] == pytest.approx(offsets[1] * 1e3)


@pytest.mark.parametrize("vgp, vgn, worst", [
    (9.5e-3, 10.5e-3, "vgn \\+10.50"), (10.5e-3, 9.5e-3, "vgp \\+10.50"),
    (11e-3, -12e-3, "vgn -12.00"), (-12e-3, 11e-3, "vgp -12.00")])
def test_worse_virtual_ground_is_named(tmp_path, vgp, vgn, worst):
    name, value = worst.split()
    with pytest.raises(BenchError, match=f"{name} is {value} mV"):
        measure(write_bench(tmp_path, op={"v(vgp)": 0.9 + vgp, "v(vgn)": 0.9 + vgn}))


def test_limit_follows_vcmi(tmp_path):
    op = {"v(vcmi)": 0.3, "v(vgp)": 0.3095, "v(vgn)": 0.2905}
    assert measure(write_bench(tmp_path, op=op))["vgn_offset_mv"] == pytest.approx(-9.5)
    with pytest.raises(BenchError, match="vgp"):
        measure(write_bench(tmp_path, op={**op, "v(vgp)": 0.3105}))


@pytest.mark.parametrize("node", ["v(outp)", "v(outn)"])
@pytest.mark.parametrize("level, fails", [(0.149, True), (0.151, False), (1.049, False), (1.051, True)])
def test_output_at_rail(tmp_path, node, level, fails):
    folder = write_bench(tmp_path, op={node: level})
    if fails:
        with pytest.raises(BenchError, match=f"{node[2:6]} is stuck"):
            measure(folder)
    else:
        measure(folder)


# loop gain shapes

def test_no_crossing_fails(tmp_path):
    with pytest.raises(BenchError, match="never crosses"):
        measure(write_bench(tmp_path, t=two_pole(FREQ, t0=0.8)))


def test_positive_feedback_fails(tmp_path):
    with pytest.raises(BenchError, match="not negative"):
        measure(write_bench(tmp_path, t=-two_pole(FREQ)))


def three_crossings(f, first_phase, late_phase):
    """|T| falls through 0 dB near 316 MHz and a bump lifts it over 0 dB again near 3 GHz."""
    logf = np.log10(f)
    gain_db = 50 - 20 * np.log10(1 + f / 1e6) + 30 * np.exp(-((logf - np.log10(3e9)) / 0.15) ** 2)
    step = lambda centre: 1 / (1 + np.exp(-(logf - centre) / 0.03))
    phase = first_phase * step(6) + (late_phase - first_phase) * step(np.log10(1.5e9))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, late_phase, pm", [(-120, -160, 20), (-150, -100, 30)])
def test_margin_is_worst_of_crossings(tmp_path, first_phase, late_phase, pm):
    t = three_crossings(FREQ, first_phase, late_phase)
    assert len(loopgain.crossings(FREQ, t)) == 3
    figures = measure(write_bench(tmp_path, t=t))
    assert figures["ugf_hz"] == pytest.approx(10 ** 8.5, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)


# broken input

@pytest.mark.parametrize("name", [loopgain.OP_FILE, loopgain.VOLTAGE_FILE, loopgain.CURRENT_FILE])
def test_missing_file_fails(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BenchError, match="missing"):
        measure(tmp_path)


@pytest.mark.parametrize("name", [loopgain.OP_FILE, loopgain.VOLTAGE_FILE, loopgain.CURRENT_FILE])
@pytest.mark.parametrize("damage", ["word", "short", "nan", "empty"])
def test_garbled_file_fails(tmp_path, name, damage):
    write_bench(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    if damage == "word":
        fields[2] = "1.0e-03x"
    elif damage == "short":
        fields = fields[:-1]
    elif damage == "nan":
        fields[1] = "nan"
    lines[1] = " ".join(fields)
    if damage == "empty":
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        measure(tmp_path)


def test_missing_column_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / loopgain.CURRENT_FILE
    path.write_text(path.read_text().replace("i(vxn)", "i(vyn)"))
    with pytest.raises(BenchError, match="no column i\\(vxn\\)"):
        measure(tmp_path)


def test_coarse_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="points a decade"):
        measure(write_bench(tmp_path, freq=np.logspace(1, 10, 9 * 10 + 1),
                            t=two_pole(np.logspace(1, 10, 9 * 10 + 1))))


def test_script_fails_without_figures(tmp_path):
    write_bench(tmp_path, op={"v(vgn)": 0.9 + 10.5e-3})
    result = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "vgn" in result.stderr


def test_script_prints_figures(tmp_path):
    write_bench(tmp_path)
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["a0_db", "t0_db", "ugf_hz", "pm_deg", "vgp_offset_mv", "vgn_offset_mv"]


# the deck in ngspice on a linear OTA with a hand-calculated loop gain

def run_linear_deck(folder, **overrides):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the loopgain deck test"
    model = LINEAR_OTA.read_text()
    for name, value in overrides.items():
        model, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", model, flags=re.M)
        assert count == 1, name
    deck = DECK.read_text().splitlines(keepends=True)
    (folder / "run.sp").write_text(deck[0] + ".param vdd=1.2\n.temp 27\n" + model + "".join(deck[1:]))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    return folder


def linear_loop_gain(bench, ota):
    """Loop gain of the linear OTA in the phase-2 network, from its half circuit.

    A test current at the output node returns through Ci to the virtual ground,
    loaded by Cs, the input capacitance and the DC path.
    """
    def t_of_f(f):
        s = 2j * np.pi * f
        y_vg = s * (bench["cs"] + ota["lin_cin"]) + 1 / bench["rdc"]
        y_ci = s * bench["ci"]
        y_out = 1 / ota["lin_ro"] + s * (ota["lin_co"] + bench["cload"] + bench["cc"])
        first = ota["lin_gm1"] * ota["lin_r1"] / (1 + s * ota["lin_r1"] * ota["lin_c1"])
        v_out = 1 / (y_out + y_ci * y_vg / (y_ci + y_vg))
        return first * ota["lin_gm2"] * v_out * y_ci / (y_ci + y_vg)
    return t_of_f


def test_deck_on_linear_ota_matches_hand_calculation(tmp_path):
    figures = measure(run_linear_deck(tmp_path))
    bench, ota = spice_params(DECK), spice_params(LINEAR_OTA)
    t_of_f = linear_loop_gain(bench, ota)
    ugf, pm = exact_crossing(t_of_f)
    a0 = ota["lin_gm1"] * ota["lin_r1"] * ota["lin_gm2"] * ota["lin_ro"]

    assert 20 < pm < 80
    assert figures["a0_db"] == pytest.approx(20 * np.log10(a0), abs=0.01)
    assert figures["t0_db"] == pytest.approx(20 * np.log10(abs(t_of_f(10.0))), abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=1.0)

    # voltage injection alone misses the input loading by more than the tolerance
    run1 = loopgain.read_table(tmp_path / loopgain.VOLTAGE_FILE)
    t_voltage = 1 / (run1["v(inp)"] - run1["v(inn)"]) - 1
    found = loopgain.crossings(run1["frequency"].real, t_voltage)
    assert abs(found[0][0] / ugf - 1) > 0.03


def test_deck_on_linear_ota_with_leaky_input_fails(tmp_path):
    # 20 pA through the 1e9 Ohm path moves vgp by 20 mV
    with pytest.raises(BenchError, match="vgp is \\+20"):
        measure(run_linear_deck(tmp_path, lin_ileak="20p"))


def test_deck_on_linear_ota_with_offset_fails(tmp_path):
    # 1 mV of input offset at an open-loop DC gain of 1000 puts an output at a rail
    with pytest.raises(BenchError, match="stuck"):
        measure(run_linear_deck(tmp_path, lin_vos="1m"))

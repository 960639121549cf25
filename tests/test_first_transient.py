import os
import subprocess
import sys
from pathlib import Path

import pytest

from lubeloop import first_transient as first
from lubeloop import integrator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "first_transient"
CHECK = ROOT / "tests" / "after_signoff" / "check_first_transient.py"
PLACEHOLDER = ROOT / "design" / "integrator.placeholder.toml"


def figures(name):
    return first.figures(first.read_record(CASES / name))


BALANCE = ROOT / "tests" / "cases" / "balance"


def post(tmp_path, name, capsys, start="vcm.txt"):
    if name is not None:
        (tmp_path / first.RECORD).write_bytes((CASES / name).read_bytes())
    if start is not None:
        (tmp_path / "balance.txt").write_bytes((BALANCE / start).read_bytes())
    code = first.post([str(tmp_path)])
    return code, capsys.readouterr()


# hand calculation
def test_code_15_raises_and_code_16_lowers_the_output_by_one_reference_over_ci():
    # with ten Ci units, one unit of Cs more on refp than on refn is (refp - refn)/10 = 60 mV;
    # code 15 leaves one more unit of the p side on refn, so outp - outn rises
    rise, fall = first.hand_steps(10, codes=(15, 16))
    assert rise == pytest.approx(0.060, abs=1e-12)
    assert fall == pytest.approx(-0.060, abs=1e-12)


def test_hand_steps_grow_with_distance_from_mid_scale_and_take_the_input():
    assert first.hand_steps(10, codes=(14, 17)) == pytest.approx([0.180, -0.180])
    assert first.hand_steps(10, codes=(31, 0)) == pytest.approx([-1.86, 1.86])
    # a differential input adds 31 units of it over Ci
    assert first.hand_steps(10, codes=(15,), inp=0.61, inn=0.59) == pytest.approx([0.060 + 0.062])
    with pytest.raises(first.FirstTransientError):
        first.hand_steps(0)


# the deck against the sequence
def test_deck_holds_the_bit_sources_and_the_instance_of_the_sequence():
    lines = first.DECK.read_text().splitlines()
    assert lines[0].startswith("* integrator_first")
    for line in first.bit_sources() + [first.dut_line()]:
        assert line in lines
    assert first.deck_code(lines) == first.CODES


def test_instance_takes_every_port_in_order():
    words = first.dut_line().split()
    assert words[-1] == "integrator" and len(words) == len(integrator.PORTS) + 2
    assert words[1:5] == ["inp", "inn", "refp", "refn"]
    assert words[-12:-1] == ["phi1", "phi2", "phi1d", "phi2d", "vcm", "vcmi", "ibias", "outp",
                             "outn", "vdd", "vss"]


def test_bits_change_only_between_phi1d_and_phi2_less_a_nanosecond():
    start = first.CHANGE % first.PERIOD
    assert 5.9625e-9 < start and start + first.EDGE <= first.RISE2 - 1e-9


def test_deck_levels_match_the_module():
    params = {}
    for line in first.DECK.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if words[:1] == [".param"] and len(words) == 4:
            params[words[1]] = words[3]
    assert float(params["vcm"]) == first.VCM
    assert (float(params["vrefp"]), float(params["vrefn"])) == (first.REFP, first.REFN)
    assert (float(params["vinp"]), float(params["vinn"])) == (first.INP, first.INN)
    assert params["period"] == "15.625n" and params["fall2"] == "15.375n"
    assert "tran 5p 109.375n 0 50p" in first.DECK.read_text()
    assert first.stop_time() == pytest.approx(109.375e-9)


# reading of records
def test_nominal_record_gives_each_step_and_the_common_mode():
    values = figures("nominal.txt")
    hand = first.hand_steps(10)
    for cycle, expected in enumerate(hand):
        assert values[f"step{cycle + 1}_mv"] == pytest.approx(980 * expected, abs=1e-6)
    assert values["cm_error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert values["cm_last_v"] == pytest.approx(0.603, abs=1e-9)
    assert first.step_misses(values, 10) == [] and first.cm_misses(values) == []


def test_post_prints_every_figure(tmp_path, capsys):
    code, out = post(tmp_path, "nominal.txt", capsys)
    assert code == 0
    names = [line.split(" = ")[0] for line in out.out.splitlines()]
    assert names == [f"step{k}_mv" for k in range(1, 8)] + ["cm_error_mv", "cm_last_v", "balance_v",
                                                            "cmc_balance_v"]


def test_step_just_past_five_percent_fails_and_just_inside_passes():
    misses = first.step_misses(figures("step_past.txt"), 10)
    assert len(misses) == 1 and misses[0].startswith("step 3 (code 17)")
    assert first.step_misses(figures("step_inside.txt"), 10) == []


def test_step_of_the_wrong_sign_or_twice_the_size_fails():
    values = figures("nominal.txt")
    assert first.step_misses(dict(values, step1_mv=-values["step1_mv"]), 10)
    assert first.step_misses(dict(values, step4_mv=2 * values["step4_mv"]), 10)
    assert first.step_misses(values, 5)


def test_common_mode_just_past_its_tolerance_fails():
    assert len(first.cm_misses(figures("cm_past.txt"))) == 1
    assert first.cm_misses(figures("cm_inside.txt")) == []
    misses = first.cm_misses(figures("cm_last_past.txt"))
    assert len(misses) == 2 and "ends at" in misses[1]


def test_missing_figures_are_misses():
    assert first.step_misses({}, 10) == [f"no step{k}_mv" for k in range(1, 8)]
    assert len(first.cm_misses({})) == 2


@pytest.mark.parametrize("name, says", [
    (None, "wrote no first.txt"),
    ("garbled.txt", "garbage"),
    ("no_outn.txt", "no column v(outn)"),
    ("coarse.txt", "too few points"),
    ("short.txt", "the record spans"),
])
def test_unreadable_records_fail(tmp_path, capsys, name, says):
    code, out = post(tmp_path, name, capsys)
    assert code == 1 and out.out == ""
    assert says in out.err


@pytest.mark.parametrize("start, says", [(None, "no balance record"), ("past.txt", "2.10 mV")])
def test_post_fails_without_a_balance_that_holds(tmp_path, capsys, start, says):
    code, out = post(tmp_path, "nominal.txt", capsys, start=start)
    assert code == 1 and says in out.err


def test_post_prints_the_balance_of_the_run(tmp_path, capsys):
    code, out = post(tmp_path, "nominal.txt", capsys, start="schematic_ff125.txt")
    assert code == 0
    assert "balance_v = 0.557584" in out.out and "cmc_balance_v = 0.526665" in out.out


def test_post_script_runs_from_the_bench_folder(tmp_path):
    (tmp_path / first.RECORD).write_bytes((CASES / "nominal.txt").read_bytes())
    (tmp_path / "balance.txt").write_bytes((BALANCE / "vcm.txt").read_bytes())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "integrator_first_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert "step3_mv = -176.4" in done.stdout


# the check after the sign-off on value tables; its step and common-mode cases are listed
# misses, so a case past its tolerance shows as xfailed and one inside it as xpassed, while a
# missing, misplaced or non-finite figure fails the run itself
@pytest.mark.parametrize("name, outcome", [
    ("values_pass.csv", "2 passed, 2 xpassed"),
    ("values_step_past.csv", "2 passed, 1 xfailed, 1 xpassed"),
    ("values_cm_past.csv", "2 passed, 1 xpassed, 1 xfailed"),
    ("values_missing.csv", "1 passed, 1 error, 2 xfailed"),
    ("values_schematic.csv", "1 passed, 1 error, 2 xfailed"),
    ("values_nan.csv", "1 passed, 1 failed, 1 xfailed, 1 xpassed"),
    ("no_such_values.csv", "1 passed, 1 error, 2 xfailed"),
])
def test_check_after_signoff(name, outcome):
    env = dict(os.environ, FIRST_TRANSIENT_VALUES=str(CASES / name),
               FIRST_TRANSIENT_SIZING=str(PLACEHOLDER))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(CHECK)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    summary = done.stdout.strip().splitlines()[-1].split(" in ")[0]
    assert sorted(summary.split(", ")) == sorted(outcome.split(", ")), done.stdout[-2000:]
    assert (done.returncode == 0) == ({"failed", "error", "errors"}.isdisjoint(outcome.replace(",", "").split()))

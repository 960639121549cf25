import math
import re
import shutil

import pytest

from lubeloop import settle_bench as bench
from lubeloop.settle import SETTLE_LIMIT_PCT, SettleError, step_error_pct
from lubeloop.settle_bench import FALL2, RISE2, STOP

CASES = bench.ROOT / "tests" / "cases" / "settle_bench"
# the cases and their run decks hold 30 ns after the read
CASE_STOP = FALL2 + 30e-9


def record(name):
    return bench.read_record(CASES / name)


BALANCE = bench.ROOT / "tests" / "cases" / "balance"
START = {"out_balance": 0.6, "cmc_balance": 0.56, "cmb_balance": 0.56, "vcm_level": 0.6}


def figures(up, down, start=START):
    return bench.figures({"up": record(up), "down": record(down)}, start, stop=CASE_STOP)


def post(tmp_path, capsys, up="small_up.txt", down="small_down.txt", deck="run_nominal.sp",
         start="vcm.txt"):
    for name, case in (("settle_up.txt", up), ("settle_down.txt", down), ("run.sp", deck)):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    if start is not None:
        shutil.copy(BALANCE / start, tmp_path / "balance.txt")
    code = bench.post([str(tmp_path)])
    return code, capsys.readouterr()


# the deck
def test_deck_title_times_and_tran_lines_match_the_module():
    text = bench.DECK.read_text()
    assert text.startswith("* settle:")
    read, rise, stop = bench.deck_times(text)
    assert read == pytest.approx(FALL2, abs=1e-15) and rise == pytest.approx(RISE2, abs=1e-15)
    assert stop == pytest.approx(STOP, abs=1e-15)
    bench.check_times(read, rise, stop)
    assert "alterparam dir = -1" in text
    for file in bench.RECORDS.values():
        assert f"wrdata {file} v(outp) v(outn) v(phi2)" in text


def test_deck_bits_and_inputs_give_a_full_scale_step_each_way():
    text = bench.DECK.read_text()
    words = next(line for line in text.splitlines() if line.startswith("xdut ")).split()
    bits = words[5:5 + 31]
    assert words[1:5] == ["inp", "inn", "refp", "refn"] and words[36:40] == ["phi1", "phi2", "phi1d", "phi2d"]
    high = bits.count("vdd")
    middle = bits.count("dmid")
    assert high + middle + bits.count("vss") == 31
    vin = 0.6 / 31
    # code 11 for dir = 1 (dmid low), code 20 for dir = -1 (dmid high), with Cu/Ci = 0.1
    for code, sign in ((high, 1), (high + middle, -1)):
        step = 0.1 * (31 * sign * vin + (31 - 2 * code) * 0.6)
        assert step == pytest.approx(0.6 * sign, abs=1e-9)
    assert (high, high + middle) == (11, 20)
    # the bits only sit on DC sources, so they are level long before phi2 rises
    assert re.search(r"^vdmid dmid 0 \{dlevel\}$", text, re.M)


def test_read_time_other_than_the_fall_of_phi2_fails():
    for read in (15.0e-9, FALL2 - 0.01e-9, FALL2 + 0.01e-9):
        with pytest.raises(SettleError, match="not the falling edge of phi2"):
            bench.check_times(read)
    with pytest.raises(SettleError, match="phi2 rises"):
        bench.check_times(FALL2, rise=RISE2 + 0.1e-9)
    with pytest.raises(SettleError, match="less than 20 ns after the read"):
        bench.check_times(FALL2, stop=FALL2 + 19e-9)


def test_post_fails_a_deck_that_reads_off_the_fall_of_phi2(tmp_path, capsys):
    code, out = post(tmp_path, capsys, deck="run_read_early.sp")
    assert code == 1 and "the read at 15 ns is not the falling edge of phi2" in out.err
    assert out.out == ""


def test_post_fails_a_deck_with_one_tran_line(tmp_path, capsys):
    code, out = post(tmp_path, capsys, deck="run_one_tran.sp")
    assert code == 1 and "1 tran lines" in out.err


def test_post_fails_without_the_run_deck(tmp_path, capsys):
    code, out = post(tmp_path, capsys, deck=None)
    assert code == 1 and "no run.sp" in out.err


# the limit
def test_error_just_inside_the_limit_each_way():
    values = figures("inside_up.txt", "inside_down.txt")
    assert values["error_up_pct"] == pytest.approx(0.49, abs=1e-3)
    assert values["error_down_pct"] == pytest.approx(0.49, abs=1e-3)
    assert values["error_pct"] <= SETTLE_LIMIT_PCT
    assert values["step_up_v"] == pytest.approx(0.6, abs=1e-6)
    assert values["step_down_v"] == pytest.approx(-0.6, abs=1e-6)


def test_error_just_past_the_limit_each_way():
    values = figures("past_up.txt", "past_down.txt")
    assert values["error_up_pct"] == pytest.approx(0.51, abs=1e-3)
    assert values["error_down_pct"] == pytest.approx(0.51, abs=1e-3)
    assert values["error_pct"] > SETTLE_LIMIT_PCT


@pytest.mark.parametrize("up, down, worse", [("inside_up.txt", "past_down.txt", "down"),
                                             ("past_up.txt", "inside_down.txt", "up")])
def test_the_worse_direction_is_printed_in_either_order(up, down, worse):
    values = figures(up, down)
    assert values["error_pct"] == values[f"error_{worse}_pct"]
    assert values["error_pct"] == pytest.approx(0.51, abs=1e-3)
    better = "up" if worse == "down" else "down"
    assert values[f"error_{better}_pct"] == pytest.approx(0.49, abs=1e-3)
    assert values["envelope_pct"] == max(values["envelope_up_pct"], values["envelope_down_pct"])


def test_envelope_catches_ringing_that_crosses_zero_at_the_read():
    values = figures("ringing_up.txt", "small_down.txt")
    assert values["error_up_pct"] < 0.01
    # 1 % of ringing with a 4 ns decay, at its peak 0.5 ns before the read
    assert values["envelope_up_pct"] == pytest.approx(math.exp(0.125), rel=1e-3)
    assert values["envelope_pct"] > SETTLE_LIMIT_PCT > values["error_pct"]
    # the envelope of a plain exponential lies at the start of its window
    assert values["envelope_down_pct"] > values["error_down_pct"]


def test_hold_that_has_not_settled_fails(tmp_path, capsys):
    with pytest.raises(SettleError, match=r"still moves by 0\.049.* does not exceed the limit"):
        figures("small_up.txt", "unsettled_down.txt")
    code, out = post(tmp_path, capsys, down="unsettled_down.txt")
    assert code == 1 and "still moves" in out.err


def test_phi2_that_falls_during_the_hold_fails():
    with pytest.raises(SettleError, match="phi2 falls before the end of the hold"):
        figures("clocked_up.txt", "small_down.txt")


@pytest.mark.parametrize("case, reason", [("garbled_up.txt", "settle_up.txt: "),
                                          ("ragged_up.txt", "settle_up.txt: "),
                                          ("short_up.txt", "the record spans 0 to 30 ns")])
def test_garbled_and_truncated_records_fail(tmp_path, capsys, case, reason):
    code, out = post(tmp_path, capsys, up=case)
    assert code == 1 and reason in out.err and out.out == ""


def test_missing_record_fails(tmp_path, capsys):
    code, out = post(tmp_path, capsys, down=None)
    assert code == 1 and "wrote no settle_down.txt" in out.err


def test_record_without_phi2_fails(tmp_path):
    lines = (CASES / "small_up.txt").read_text().splitlines()
    lines = [" ".join(line.split()[:3]) for line in lines]
    (tmp_path / "settle_up.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SettleError, match=r"no column v\(phi2\)"):
        bench.read_record(tmp_path / "settle_up.txt")


def test_post_prints_every_figure(tmp_path, capsys):
    code, out = post(tmp_path, capsys)
    assert code == 0
    names = [line.split(" = ")[0] for line in out.out.splitlines()]
    assert names == ["error_pct", "envelope_pct", "cm_offset_mv", "balance_v", "cmc_balance_v",
                     "error_up_pct", "envelope_up_pct", "drift_up_pct", "step_up_v", "cm_offset_up_mv",
                     "error_down_pct", "envelope_down_pct", "drift_down_pct", "step_down_v",
                     "cm_offset_down_mv"]
    assert "error_pct = 0.3" in out.out


# The bench's own waveform: the records of `signoff sim signoff/integrator.toml settle --corner ss
# --at temp=125 --schematic` (tests/cases/settle_bench/schematic_ss125.md), read with the deck
def own_waveform(tmp_path, deck_text=None):
    shutil.copy(CASES / "schematic_ss125_up.txt", tmp_path / "settle_up.txt")
    shutil.copy(CASES / "schematic_ss125_down.txt", tmp_path / "settle_down.txt")
    shutil.copy(BALANCE / "vcm.txt", tmp_path / "balance.txt")
    (tmp_path / "run.sp").write_text(deck_text or bench.DECK.read_text())


def test_own_waveform_read_at_the_fall_of_phi2(tmp_path, capsys):
    own_waveform(tmp_path)
    assert bench.post([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(1.3094, abs=1e-3)
    assert float(printed["error_pct"]) == float(printed["error_up_pct"])


@pytest.mark.parametrize("fall2", ["15.0n", "15.875n", "7.8125n"])
def test_own_waveform_read_elsewhere_fails(tmp_path, capsys, fall2):
    text = re.sub(r"^\.param fall2 = \S+$", f".param fall2 = {fall2}", bench.DECK.read_text(), flags=re.M)
    hold = bench.HOLD * 1e9
    text = text.replace(f"tran 5p {(FALL2 * 1e9 + hold):g}n", f"tran 5p {(float(fall2[:-1]) + hold):g}n")
    own_waveform(tmp_path, text)
    assert bench.post([str(tmp_path)]) == 1
    assert "not the falling edge of phi2" in capsys.readouterr().err


def test_own_waveform_error_falls_with_the_read_time():
    up = record("schematic_ss125_up.txt")
    diff = up["v(outp)"] - up["v(outn)"]
    early, read, late = (step_error_pct(up["time"], diff, bench.START, at, STOP)
                         for at in (FALL2 - 1e-9, FALL2, FALL2 + 1e-9))
    assert early > read > late
    # about the settling time constant of the loop, which the step reaches only after 1 ns more
    assert early / read > 1.2 and read / late > 1.2


def test_clocked_benches_fall_where_the_settle_bench_reads():
    for deck in (bench.ROOT / "benches" / "supply.sp", bench.ROOT / "benches" / "integrator_first.sp"):
        params = dict(re.findall(r"^\.param (\w+) = (\S+)$", deck.read_text(), flags=re.M))
        assert bench._seconds(params["fall2"]) == pytest.approx(FALL2, abs=1e-15)
        assert bench._seconds(params["rise2"]) == pytest.approx(RISE2, abs=1e-15)


# a hold that has not settled gives a bound, which decides only a miss
def test_slow_tail_past_the_limit_is_printed_as_a_miss():
    values = figures("slow_past_up.txt", "small_down.txt")
    assert values["error_up_pct"] == pytest.approx(1.078, abs=1e-3)
    assert values["drift_up_pct"] == pytest.approx(0.199, abs=1e-3)
    assert values["error_pct"] > SETTLE_LIMIT_PCT


def test_tail_moving_back_to_the_read_fails():
    with pytest.raises(SettleError, match="moves back towards the read without slowing down"):
        figures("returning_up.txt", "small_down.txt")


def test_slowing_tail_back_to_the_read_is_a_miss_only_past_its_bound():
    # an overshoot of 0.3 % on a 20 ns tail that returns towards the read: 0.64 % read against
    # the end of the hold, and at most 0.046 % more to come by the series of the two windows
    values = figures("small_up.txt", "returning_miss_down.txt")
    assert values["error_down_pct"] == pytest.approx(0.639, abs=2e-3)
    assert values["error_pct"] > SETTLE_LIMIT_PCT
    # the same tail after a step that leaves 0.6 %: 0.44 % read, so the rest could decide either way
    with pytest.raises(SettleError, match="could bring the 0.44"):
        figures("small_up.txt", "returning_close_down.txt")


# the output common mode at the read against the balance
def shifted(name, shift):
    values = record(name)
    return dict(values, **{"v(outp)": values["v(outp)"] + shift, "v(outn)": values["v(outn)"] + shift})


@pytest.mark.parametrize("up_shift, down_shift", [(-0.0199, 0.0050), (0.0050, -0.0199)])
def test_cm_offset_takes_the_larger_distance_in_either_order(up_shift, down_shift):
    values = bench.figures({"up": shifted("small_up.txt", up_shift),
                            "down": shifted("small_down.txt", down_shift)}, START, stop=CASE_STOP)
    assert values["cm_offset_mv"] == pytest.approx(19.9, abs=1e-6)
    assert values["cm_offset_up_mv"] == pytest.approx(up_shift * 1e3, abs=1e-6)
    assert values["cm_offset_down_mv"] == pytest.approx(down_shift * 1e3, abs=1e-6)
    assert bench.held_misses(values) == []


@pytest.mark.parametrize("shift", [0.0201, -0.0201])
def test_cm_offset_just_past_twenty_millivolts_is_a_held_miss(shift):
    values = bench.figures({"up": shifted("small_up.txt", shift), "down": record("small_down.txt")},
                           START, stop=CASE_STOP)
    assert values["cm_offset_mv"] == pytest.approx(20.1, abs=1e-6)
    assert [miss.split(":")[0] for miss in bench.held_misses(values)] == ["up"]


def test_post_reads_the_offset_against_the_record_of_the_run(tmp_path, capsys):
    # the same records against a balance 42.4 mV under vcm
    code, out = post(tmp_path, capsys, start="schematic_ff125.txt")
    assert code == 0
    printed = dict(line.split(" = ") for line in out.out.splitlines())
    assert float(printed["cm_offset_mv"]) == pytest.approx(42.42, abs=0.01)
    assert float(printed["balance_v"]) == pytest.approx(0.557584, abs=1e-6)
    assert "from the balance" in out.err


@pytest.mark.parametrize("start, reason", [(None, "no balance record"), ("past.txt", "2.10 mV"),
                                           ("garbled.txt", "not a row of numbers")])
def test_post_fails_without_a_balance_that_holds(tmp_path, capsys, start, reason):
    code, out = post(tmp_path, capsys, start=start)
    assert code == 1 and reason in out.err

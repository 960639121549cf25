import math

import numpy as np

from lubeloop import robustness as rb

GRID = (0.0, 0.5, 1.0, 2.0)


def _table(counts, key="collapsed"):
    return {(math.inf, emax): {key: count} for emax, count in zip(GRID, counts)}


def test_stable_range_is_the_last_clean_value():
    assert rb.stable_range(_table([0, 0, 1, 5]), math.inf, emax_pct=GRID) == 0.5


def test_stable_range_stops_at_the_first_failure_in_either_order():
    assert rb.stable_range(_table([0, 1, 0, 0]), math.inf, emax_pct=GRID) == 0.0
    assert rb.stable_range(_table([0, 0, 0, 1]), math.inf, emax_pct=GRID) == 1.0


def test_stable_range_none_when_even_no_error_fails():
    assert rb.stable_range(_table([2, 0, 0, 0]), math.inf, emax_pct=GRID) is None


def test_stable_range_reads_the_strict_count():
    assert rb.stable_range(_table([0, 0, 1, 1], "strict"), math.inf, "strict", GRID) == 0.5


def test_tone_is_odd_and_inside_the_band():
    for case in rb.CASES:
        tone = rb.tone(case, 2 ** 14)
        band = 2 ** 14 // (2 * case.osr)
        assert tone % 2 == 1 and band - 2 <= tone <= band - 1


def test_cases_are_the_papers():
    assert [(c.order, c.bits, c.osr, c.input_dbfs) for c in rb.CASES] == [(4, 6, 8, -2.5), (5, 6, 8, -6.0)]


def test_small_study_counts_a_collapse():
    # ten runs at L = 5 with up to 3 % errors: some runs of the traditional loop collapse
    case = rb.CASES[1]
    _, table = rb.study(case, "traditional", record=2 ** 12, runs=10, emax_pct=(0.0, 3.0),
                        gains_db=(math.inf,))
    assert table[(math.inf, 0.0)]["collapsed"] == 0
    assert table[(math.inf, 3.0)]["collapsed"] > 0
    assert np.all(np.isfinite(table[(math.inf, 0.0)]["sndr"]))

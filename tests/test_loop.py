import math

import numpy as np
import pytest

from lubeloop import loop as lp
from lubeloop import ntf
from lubeloop.requirements import DesignCase

CASE = DesignCase()


@pytest.fixture(scope="module")
def design():
    """The scaled design-case loop and its ideal runs at both tones."""
    loop = lp.design_loop(CASE.structure, CASE.order, CASE.bits, CASE.osr, CASE.amplitude, CASE.tones())
    result = lp.simulate(loop, lp.Runs.ideal(loop, CASE.tones(), loop.amplitude))
    return loop, result


# design review R1

def test_cs_over_ci_of_the_design_case(design):
    loop, _ = design
    assert loop.cs_over_ci == pytest.approx(2.98, rel=0.05)


def test_unit_gain_peak_under_the_hand_bound(design):
    loop, _ = design
    delta = float(ntf.delta_for(3, 16))
    bound = (2 + delta) * (2 / 31) / 2
    # H_3 is the first integrator; 75.5 mV of 0.6 V in the plan
    assert loop.peaks[2] < bound
    assert loop.peaks[2] * 0.6 == pytest.approx(0.0755, rel=0.01)


def test_scaled_integrators_peak_at_half_the_input(design):
    loop, result = design
    assert result.peaks.max(axis=0) == pytest.approx([loop.amplitude / 2] * 3, rel=1e-6)


def test_coefficients_come_from_the_topology(design):
    loop, _ = design
    delta = loop.delta
    scale = loop.scales()
    into_h1 = {b.source: b.value for b in loop.branches if b.target == 1}
    # a3 = delta + 1 from x3 into x1, rescaled
    assert into_h1[3] == pytest.approx((delta + 1) * scale[0] / scale[2])
    resonator = next(b.value for b in loop.branches if b.target == 2 and b.source == 1)
    assert resonator == pytest.approx(-(2 - delta) * scale[1] / scale[0])


# SNDR of the ideal loop against the in-band integral of abs(NTF)^2

def test_ideal_sndr_against_hand_calculation(design):
    loop, result = design
    hand = lp.hand_sndr_db(3, loop.delta, 16, 5, loop.amplitude)
    assert hand == pytest.approx(100.0, abs=0.5)
    assert result.sndr == pytest.approx([hand, hand], abs=1.0)
    assert np.all(result.clean)


def test_injected_noise_against_hand_value(design):
    loop, _ = design
    runs = lp.Runs.ideal(loop, CASE.tones()[:1], loop.amplitude)
    runs.noise = 60e-6 / 0.6
    result = lp.simulate(loop, runs)
    # 0.45 V peak over 60 uVrms in band: 20 log10(0.318 / 60e-6) = 74.5 dB
    hand = 20 * math.log10(0.45 / math.sqrt(2) / 60e-6)
    assert result.sndr[0] == pytest.approx(hand, abs=0.5)


# NTF of the numpy loop, fitted from its own quantizer error

TAP_RECORD = 2 ** 12
TAP_TONE = 31
EXTRA_TAPS = 3
TAP_TOLERANCE = 1e-6
ORDERS = [("proposed", order) for order in range(3, 8)] + [("traditional", order) for order in range(2, 8)]


def _tap_loop(structure, order):
    # two bits above the order keep 0.5 inside the overload bound up to L = 7
    return lp.design_loop(structure, order, order + 2, 16, 0.5, [TAP_TONE], record=TAP_RECORD)


def _fitted_taps(loop, runs):
    """FIR taps of v - u on the delayed quantizer error e = v - y, EXTRA_TAPS past the order."""
    result = lp.simulate(loop, runs, record=TAP_RECORD, keep_input=True)
    assert np.all(result.clean)
    v = (2 * result.codes[:, 0].astype(float) - loop.units) / loop.units
    e = v - result.quantizer_input[:, 0]
    # u also goes straight to the quantizer, so the STF is exactly 1
    u = runs.amplitude[0] * np.sin(2 * np.pi * runs.tone[0] / TAP_RECORD * np.arange(TAP_RECORD))
    count = loop.order + 1 + EXTRA_TAPS
    delayed = np.column_stack([e[count - k:TAP_RECORD - k] for k in range(count)])
    taps, *_ = np.linalg.lstsq(delayed, (v - u)[count:], rcond=None)
    return taps


def _fir_taps(loop):
    return np.array([float(tap) for tap in ntf.impulse_response(loop.order, loop.delta)] + [0.0] * EXTRA_TAPS)


@pytest.mark.parametrize("structure, order", ORDERS)
def test_numpy_loop_realises_the_fir_ntf(structure, order):
    loop = _tap_loop(structure, order)
    taps = _fitted_taps(loop, lp.Runs.ideal(loop, [TAP_TONE], loop.amplitude))
    np.testing.assert_allclose(taps, _fir_taps(loop), rtol=0, atol=TAP_TOLERANCE)


@pytest.mark.parametrize("structure, order, target, source", [("proposed", 3, 2, 1), ("traditional", 2, 2, 1)])
def test_a_resonator_off_by_one_percent_moves_the_taps(structure, order, target, source):
    # at L = 2 of the traditional loop the resonator feeds H_2, the first integrator
    loop = _tap_loop(structure, order)
    runs = lp.Runs.ideal(loop, [TAP_TONE], loop.amplitude)
    index = next(i for i, b in enumerate(loop.input_branches()) if b.target == target and b.source == source)
    runs.branch_error[0, index] = 0.01
    taps = _fitted_taps(loop, runs)
    assert np.abs(taps - _fir_taps(loop)).max() > 10 * TAP_TOLERANCE


def test_quantizer_input_is_kept_only_when_asked(design):
    loop, result = design
    assert result.quantizer_input is None
    kept = lp.simulate(loop, lp.Runs.ideal(loop, [31], loop.amplitude), record=2 ** 10, keep_input=True)
    assert kept.quantizer_input.shape == (2 ** 10, 1)
    levels = (2 * kept.codes[:, 0].astype(float) - loop.units) / loop.units
    assert np.abs(levels - kept.quantizer_input[:, 0]).max() <= 1 / loop.units * (1 + 1e-12)


# Fig. 6: L = 3, N = 5, OSR 16, -2.5 dBFS, opamp gain 150 V/V

def test_fig6_above_14_bits_at_gain_150():
    record = 2 ** 14
    tone = record // 32 - 1
    amplitude = ntf.amplitude_from_dbfs(-2.5)
    loop = lp.design_loop("proposed", 3, 5, 16, amplitude, [tone], record=record)
    sets = []
    for emax in (0.0, 0.02):
        runs = lp.Runs.mismatch(loop, [tone], amplitude, 100, emax=emax, seed=11)
        model = lp.Stage(gain=150, vsat=1.2 * amplitude)
        runs.first = model
        runs.others = model
        sets.append(runs)
    result = lp.simulate(loop, lp.stack(*sets), record=record)
    fourteen_bits = 6.02 * 14 + 1.76
    assert lp.worst(result.sndr[:100], result.clean[:100])[1] > fourteen_bits
    assert lp.worst(result.sndr[100:], result.clean[100:])[1] > fourteen_bits


# spectrum and SNDR measure

def _sine_with_noise(tone, record, amplitude, rms, seed=5):
    n = np.arange(record)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * tone * n / record) + rng.normal(0, rms, record)


def test_sndr_of_a_known_noise_floor():
    record, osr, amplitude, rms = 2 ** 14, 16, 0.5, 1e-3
    signal = _sine_with_noise(101, record, amplitude, rms)
    # white noise keeps 1/OSR in band, less the five bins left out
    band = record // (2 * osr)
    kept = (band + 1 - 2 - 3) / (record / 2)
    hand = 10 * math.log10(amplitude ** 2 / 2 / (rms ** 2 * kept))
    assert lp.sndr_db(signal, 101, osr)[0] == pytest.approx(hand, abs=0.3)


def test_sndr_of_a_noise_floor_far_below_the_tone():
    # 183 dB, where the in-band total less the carrier is lost in rounding
    record, osr, amplitude, rms = 2 ** 14, 16, 0.5, 1e-9
    signal = _sine_with_noise(101, record, amplitude, rms)
    band = record // (2 * osr)
    kept = (band + 1 - 2 - 3) / (record / 2)
    hand = 10 * math.log10(amplitude ** 2 / 2 / (rms ** 2 * kept))
    assert lp.sndr_db(signal, 101, osr)[0] == pytest.approx(hand, abs=0.3)


def test_nine_bit_loop_scales_and_gives_a_finite_sndr():
    # tone 3 read inf, and so failed the scaling run, while the noise was the total less the carrier
    record, tones = 2 ** 12, [3, 31]
    loop = lp.design_loop("proposed", 5, 9, 16, 0.5, tones, record=record)
    result = lp.simulate(loop, lp.Runs.ideal(loop, tones, 0.5), record=record)
    hand = lp.hand_sndr_db(5, loop.delta, 16, 9, 0.5)
    assert np.all(result.clean)
    assert result.sndr == pytest.approx([hand, hand], abs=2.0)


def test_sndr_counts_an_inband_harmonic_but_not_one_out_of_band():
    record, osr = 2 ** 14, 16
    n = np.arange(record)
    base = _sine_with_noise(101, record, 0.5, 1e-5)
    inside = base + 1e-3 * np.sin(2 * np.pi * 303 * n / record)
    outside = base + 1e-3 * np.sin(2 * np.pi * 1001 * n / record)
    clean = lp.sndr_db(base, 101, osr)[0]
    assert lp.sndr_db(inside, 101, osr)[0] == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.3)
    assert lp.sndr_db(outside, 101, osr)[0] == pytest.approx(clean, abs=0.1)


@pytest.mark.parametrize("tone", [2, 512])
def test_sndr_refuses_a_tone_at_the_band_edges(tone):
    # bin 3 and band - 1 are the last bins that keep the tone's three bins in band
    signal = _sine_with_noise(101, 2 ** 14, 0.5, 1e-3)
    with pytest.raises(lp.LoopError):
        lp.sndr_db(signal, tone, 16)


def test_sndr_takes_the_tone_just_inside_the_edges():
    signal = _sine_with_noise(511, 2 ** 14, 0.5, 1e-3)
    assert lp.sndr_db(signal, 511, 16)[0] > 60


def test_sndr_refuses_a_record_that_is_not_finite():
    signal = _sine_with_noise(101, 2 ** 14, 0.5, 1e-3)
    signal[100] = np.nan
    with pytest.raises(lp.LoopError):
        lp.sndr_db(signal, 101, 16)


def test_sndr_refuses_a_short_record():
    with pytest.raises(lp.LoopError):
        lp.sndr_db(np.ones(32), 5, 1)


def test_hann_is_periodic():
    window = lp.hann(8)
    assert window[0] == 0 and window[4] == 1 and window[7] == pytest.approx(window[1])


@pytest.mark.parametrize("frequency, expected", [(1.95e6, 1997), (0.39e6, 399), (1024e3, 1049)])
def test_tone_bin_is_the_nearest_odd_bin(frequency, expected):
    assert lp.tone_bin(frequency, 64e6) == expected


# worst of the runs

def test_worst_picks_the_least_in_both_orders():
    assert lp.worst([74.0, 71.0]) == (1, 71.0)
    assert lp.worst([71.0, 74.0]) == (0, 71.0)


def test_worst_counts_a_run_that_is_not_clean_as_worst():
    row, value = lp.worst([80.0, 75.0, 90.0], [True, True, False])
    assert row == 2 and math.isnan(value)
    row, value = lp.worst([80.0, math.nan])
    assert row == 1 and math.isnan(value)


def test_worst_refuses_no_runs_and_mismatched_flags():
    with pytest.raises(lp.LoopError):
        lp.worst([])
    with pytest.raises(lp.LoopError):
        lp.worst([1.0, 2.0], [True])


# overload and the state bound

def test_input_beyond_the_bound_overloads_the_quantizer(design):
    loop, _ = design
    # the -2.5 dBFS runs never overload; full scale is beyond the Section V bound of 0.81
    runs = lp.Runs.ideal(loop, [249], 0.999)
    result = lp.simulate(loop, runs, record=2 ** 13)
    assert result.overloads[0] > 0
    assert not result.clean[0]
    assert math.isnan(lp.worst(result.sndr, result.clean)[1])


def test_state_bound_just_below_and_just_above_the_peak(design):
    loop, result = design
    peak = float(result.peaks.max())
    runs = lp.Runs.ideal(loop, CASE.tones(), loop.amplitude)
    below = lp.simulate(loop, runs, bound=peak * 0.999)
    above = lp.simulate(loop, runs, bound=peak * 1.001)
    assert below.beyond.sum() > 0 and not np.all(below.clean)
    assert above.beyond.sum() == 0 and np.all(above.clean)


def _result(overloads=0, beyond=0, misses=0, sndr=80.0):
    """Two runs, the first clean and the second with the given faults."""
    return lp.Result(np.zeros((64, 2), dtype=np.int16), np.array([80.0, sndr]), np.array([0, overloads]),
                     np.array([[0, 0], [beyond, 0]]), np.full((2, 2), 0.2), np.array([0, misses]), 0.5)


@pytest.mark.parametrize("fault, named", [({"overloads": 1}, "1 overload the quantizer"),
                                          ({"beyond": 1}, "1 leave the bound of 0.5"),
                                          ({"misses": 1}, "1 miss the tanh solve"),
                                          ({"sndr": math.inf}, "1 have no finite SNDR"),
                                          ({"sndr": math.nan}, "1 have no finite SNDR")])
def test_require_clean_names_what_failed(fault, named):
    with pytest.raises(lp.LoopError) as raised:
        _result(**fault).require_clean("the check")
    message = str(raised.value)
    assert "1 of 2 runs are not clean" in message
    others = {"overload the quantizer", "leave the bound", "miss the tanh solve", "have no finite SNDR"}
    assert [text for text in others if text in message] == [text for text in others if text in named]


def test_require_clean_names_every_fault_of_a_run():
    with pytest.raises(lp.LoopError, match=r"1 of 2 runs .*1 overload the quantizer, 1 miss the tanh solve"):
        _result(overloads=3, misses=2).require_clean("the check")


def test_require_clean_passes_clean_runs():
    _result().require_clean("the check")


def test_diverging_loop_is_reported_not_measured(design):
    loop, _ = design
    runs = lp.Runs.ideal(loop, [249], loop.amplitude)
    runs.first = lp.Stage(settling=0.9)
    result = lp.simulate(loop, runs, record=2 ** 13)
    assert not result.clean[0]
    assert math.isnan(lp.worst(result.sndr, result.clean)[1])


# first-integrator model, one step

def _one_step(model, previous, drive, ratio=3.0):
    update = lp._stage(lp.Stage(**model).arrays(1), np.array([ratio]))
    value, missed = update(np.array([previous]), np.array([drive]))
    return float(value[0]), bool(missed[0])


def test_finite_gain_step_by_hand():
    # charge balance with -v/A at the virtual ground, Cs/Ci = 3:
    # v (1 + 4/A) = 0.5 (1 + 1/A) + 0.1, so v = 0.605 / 1.04 at A = 100
    value, _ = _one_step({"gain": 100.0}, 0.5, 0.1)
    assert value == pytest.approx(0.605 / 1.04, rel=1e-12)


def test_tanh_curve_matches_the_linear_gain_for_a_small_step():
    linear, _ = _one_step({"gain": 100.0}, 0.0, 1e-4)
    curved, missed = _one_step({"gain": 100.0, "vsat": 1.0}, 0.0, 1e-4)
    assert curved == pytest.approx(linear, rel=1e-6) and not missed


def test_tanh_curve_stays_below_saturation():
    value, missed = _one_step({"gain": 1000.0, "vsat": 0.5}, 0.4, 2.0)
    # tanh rounds to 1 this far out, so the output reaches vsat in floating point
    assert 0.49 < value <= 0.5 and not missed


def test_linear_settling_leaves_its_part_of_a_small_step():
    value, _ = _one_step({"settling": 0.01, "slew": 10.0}, 0.0, 0.1)
    assert value == pytest.approx(0.099, rel=1e-12)


def test_slewing_just_past_the_knee():
    # knee = slew / ln(1/settling); below it the step settles linearly, above it slews first
    settling, slew = 0.01, 0.5
    knee = slew / math.log(1 / settling)
    below, _ = _one_step({"settling": settling, "slew": slew}, 0.0, knee * 0.999)
    above, _ = _one_step({"settling": settling, "slew": slew}, 0.0, knee * 1.001)
    assert below == pytest.approx(knee * 0.999 * (1 - settling), rel=1e-9)
    assert above == pytest.approx(knee * 1.001 * (1 - settling), rel=1e-3)
    assert above - below == pytest.approx(knee * 0.002 * (1 - settling), rel=0.05)


def test_a_step_longer_than_the_phase_only_slews():
    value, _ = _one_step({"settling": 0.01, "slew": 0.2}, 0.0, 1.0)
    assert value == pytest.approx(0.2)


def test_stage_refuses_bad_values():
    for model in ({"gain": -1.0}, {"settling": 1.0}, {"slew": 0.0}, {"vsat": math.nan}):
        with pytest.raises(lp.LoopError):
            lp.Stage(**model).arrays(2)


# input charge transfer, against the cubic's third harmonic by hand

def test_cubic_charge_gives_its_third_harmonic(design):
    loop, _ = design
    record = 2 ** 14
    tone = 101
    runs = lp.Runs.ideal(loop, [tone], loop.amplitude)
    k3 = 0.01
    runs.charge = (0.0, k3)
    result = lp.simulate(loop, runs, record=record)
    levels = (2 * result.codes[:, 0].astype(float) - loop.units) / loop.units
    power = lp.spectrum(levels)[0]
    carrier = power[tone - 1:tone + 2].sum()
    third = power[3 * tone - 1:3 * tone + 2].sum()
    # the loop makes v follow the sampled charge in band: HD3 = k3 A^2 / 4
    hand = 20 * math.log10(k3 * loop.amplitude ** 2 / 4)
    assert 10 * math.log10(third / carrier) == pytest.approx(hand, abs=1.0)


# DAC units and data-weighted averaging

def test_dwa_shapes_the_unit_errors(design):
    loop, _ = design
    tones = [501]
    runs = lp.Runs.mismatch(loop, tones, loop.amplitude, 4, sigma=0.01, seed=2)
    shaped = lp.simulate(loop, runs, record=2 ** 14)
    runs.dwa = False
    plain = lp.simulate(loop, runs, record=2 ** 14)
    assert shaped.sndr.min() > plain.sndr.min() + 10


def test_mismatch_needs_one_kind_of_error(design):
    loop, _ = design
    with pytest.raises(lp.LoopError):
        lp.Runs.mismatch(loop, [1997], 0.5, 2)
    with pytest.raises(lp.LoopError):
        lp.Runs.mismatch(loop, [1997], 0.5, 2, sigma=0.01, emax=0.01)
    with pytest.raises(lp.LoopError):
        lp.Runs.mismatch(loop, [1997], 0.5, 2, emax=1.0)


def test_simulate_refuses_an_even_or_outside_tone(design):
    loop, _ = design
    for tone in (1000, 1, 2049):
        with pytest.raises(lp.LoopError):
            lp.simulate(loop, lp.Runs.ideal(loop, [tone], 0.5), record=2 ** 16)


def test_unscaled_loop_refuses_an_order_below_the_structure():
    with pytest.raises(ntf.NtfError):
        lp.unscaled_loop("proposed", 2, 5, 16, 0.5)


# MIM matching read from the kit

def test_mim_sigma_by_hand():
    # sw_mm_cmim = 4.7e-3 um over the side of a 3.31 um unit with the 0.15 um offset
    assert lp.mim_sigma(3.31) == pytest.approx(4.7e-3 / 3.46, rel=1e-9)
    assert lp.mim_capacitance(3.31) == pytest.approx(2e-15 * 3.46 ** 2, rel=1e-9)
    assert lp.mim_capacitance(3.31, "low") < lp.mim_capacitance(3.31) < lp.mim_capacitance(3.31, "high")


def _fake_kit(root, matching="4.7e-03", density="{2e-15+corner_factor*0.0}"):
    folder = root / "sky130A" / "libs.tech" / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    (folder / "continuous" / "parameters_cap_nom.spice").write_text(
        f".param sw_cap_mim_ca = {density} + x\n.param sw_cap_mim_dw = {{1.5e-07+corner_factor*0.0}} + y\n")
    (folder / "continuous" / "models_global.spice").write_text(
        f".param\n+ sw_mm_cmim = {matching} ;  MIM\n")
    return str(root)


def test_mim_from_a_fake_kit(tmp_path):
    lp.mim_kit.cache_clear()
    assert lp.mim_sigma(1.0, _fake_kit(tmp_path)) == pytest.approx(4.7e-3 / 1.15)


@pytest.mark.parametrize("broken", [{"matching": "abc"}, {"density": "2e-15"}])
def test_mim_garbled_kit_fails(tmp_path, broken):
    lp.mim_kit.cache_clear()
    with pytest.raises(lp.LoopError):
        lp.mim_sigma(1.0, _fake_kit(tmp_path, **broken))


def test_mim_missing_kit_fails(tmp_path):
    lp.mim_kit.cache_clear()
    with pytest.raises(lp.LoopError):
        lp.mim_sigma(1.0, str(tmp_path / "nokit"))


# quantizer

def test_quantizer_levels_and_overload_just_inside_and_past():
    edge = 1 + 1 / 31
    y = np.array([-1.0, -29 / 31, 0.01, 1.0, edge * 0.9999, edge * 1.0001, -edge * 1.0001, np.nan])
    assert list(lp.quantize(y[:4], 31)) == [0, 1, 16, 31]
    assert list(lp.overloaded(y, 31)) == [False, False, False, False, False, True, True, True]
    assert list(lp.quantize(y[4:7], 31)) == [31, 31, 0]

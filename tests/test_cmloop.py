import math

import numpy as np
import pytest

from lubeloop import cmloop
from lubeloop.loopgain import BenchError


def _write(folder, t0=20.0, pole=2e6, sign=1.0, outp=0.575, points_per_decade=40):
    """Files of a common-mode loop T = sign t0 / (1 + jf/pole), seen through an ideal probe
    (Ya Zb = 0): v1 = 1 / (1 + T) and i2 = 1."""
    freq = np.logspace(1, 10, 9 * points_per_decade + 1)
    t = sign * t0 / (1 + 1j * freq / pole)
    v1 = 1 / (1 + t)
    i2 = np.ones_like(v1)
    (folder / cmloop.OP_FILE).write_text(f"v(vdd) v(outp) v(outn) v(cmc) v(cmb)\n1.2 {outp} {outp} 0.6 0.6\n")
    lines = ["frequency v(cmc) v(cmc)"] + [f"{f:.12g} {v.real:.12g} {v.imag:.12g}" for f, v in zip(freq, v1)]
    (folder / cmloop.VOLTAGE_FILE).write_text("\n".join(lines) + "\n")
    lines = ["frequency i(vx) i(vx)"] + [f"{f:.12g} {i.real:.12g} {i.imag:.12g}" for f, i in zip(freq, i2)]
    (folder / cmloop.CURRENT_FILE).write_text("\n".join(lines) + "\n")


def test_single_pole_loop_by_hand(tmp_path):
    # |T| = 1 at f = pole sqrt(t0^2 - 1) = 2 MHz x 19.975 = 39.95 MHz; the phase there is
    # -atan(19.975) = -87.13 degrees, so the margin is 92.87 degrees; T0 = 20 is 26.02 dB
    _write(tmp_path)
    figures = cmloop.measure(tmp_path)
    assert figures["t0_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(2e6 * math.sqrt(399), rel=0.005)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(399))), abs=0.1)


def test_positive_feedback_fails(tmp_path):
    _write(tmp_path, sign=-1.0)
    with pytest.raises(BenchError, match="not negative"):
        cmloop.measure(tmp_path)


def test_loop_under_unity_fails(tmp_path):
    _write(tmp_path, t0=0.5)
    with pytest.raises(BenchError, match="never crosses"):
        cmloop.measure(tmp_path)


def test_stuck_output_fails(tmp_path):
    _write(tmp_path, outp=1.15)
    with pytest.raises(BenchError, match="stuck"):
        cmloop.measure(tmp_path)


def test_missing_and_sparse_files_fail(tmp_path):
    _write(tmp_path)
    (tmp_path / cmloop.CURRENT_FILE).unlink()
    with pytest.raises(BenchError, match="missing"):
        cmloop.measure(tmp_path)
    _write(tmp_path, points_per_decade=10)
    with pytest.raises(BenchError, match="points a decade"):
        cmloop.measure(tmp_path)


def test_post_script_prints_the_figures_and_fails_without_files(tmp_path, capsys):
    _write(tmp_path)
    assert cmloop.main([str(tmp_path)]) == 0
    assert "ugf_hz = " in capsys.readouterr().out
    assert cmloop.main([str(tmp_path / "none")]) == 1

import subprocess
import sys

import pytest


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "lubeloop.cli", "ntf", *arguments],
                          capture_output=True, text=True, timeout=300)


def test_design_case():
    result = run("--order", "3", "--osr", "16", "--bits", "5")
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "delta = 2 cos(2 pi f0/fs) = 1.976913" in text
    assert "notch f0 = sqrt(3/5) fB = 0.774597 fB = 1.54919 MHz" in text
    assert "(2 + delta) 2^(L-2) = 7.953825" in text
    assert "0.807941 of Vref" in text
    assert "inside the bound" in text
    assert "Fig. 4, proposed" in text and "Fig. 5, traditional feedforward" in text
    assert "L = 3: a3 = delta + 1, g = 2 - delta" in text
    assert "L = 5: b1 = delta^4 - delta^3 - 3 delta^2 + 2 delta + 1" in text
    assert "at this delta: a3 = 2.97691" in text


def test_input_past_the_bound():
    result = run("--input-dbfs", "-1.84")
    assert result.returncode == 0, result.stderr
    assert "OUTSIDE the bound" in result.stdout


def test_second_order_needs_the_traditional_loop_only():
    result = run("--order", "2", "--structure", "traditional")
    assert result.returncode == 0, result.stderr
    assert "Fig. 4" not in result.stdout
    assert "L = 2: b1 = delta - 1, b2 = delta" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("--order", "2"),
    ("--order", "1", "--structure", "traditional"),
    ("--order", "3.5"),
    ("--order", "three"),
    ("--bits", "0"),
    ("--bits", "4.5"),
    ("--osr", "0"),
    ("--osr", "-16"),
    ("--osr", "nan"),
    ("--fs", "0"),
    ("--fs", "-64e6"),
    ("--fs", "inf"),
    ("--input-dbfs", "nan"),
    ("--structure", "cascade"),
])
def test_bad_input_prints_nothing(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error" in result.stderr


def run_loop(*arguments):
    return subprocess.run([sys.executable, "-m", "lubeloop.cli", "loop", *arguments],
                          capture_output=True, text=True, timeout=300,
                          env={**__import__("os").environ, "OMP_NUM_THREADS": "1"})


def test_loop_design_case_two_runs():
    result = run_loop("--runs", "2")
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "Cs/Ci = 2.99" in text
    assert "tone 1.9502 MHz: worst SNDR" in text and "tone 0.3896 MHz: worst SNDR" in text
    assert "0 runs overloaded, 0 left the bound" in text


@pytest.mark.parametrize("arguments", [("--requirements", "missing/requirements.toml"),
                                       ("--runs", "0"), ("--noise-uvrms", "-1")])
def test_loop_bad_input_exits_2_with_nothing_on_stdout(arguments):
    result = run_loop(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""

"""The settle row of the extracted integrator beside the OTA's own step bench at the same point."""

import os
from pathlib import Path

import pytest

from lubeloop.signoff_values import ValuesError, read_values

ROOT = Path(__file__).resolve().parents[2]
VALUES = Path(os.environ.get("SETTLE_VALUES", ROOT / "build/signoff/integrator/spec/values.csv"))
# the sign-off's extracted runs write "layout" here, signoff sim writes "schematic"
NETLIST = os.environ.get("SETTLE_NETLIST", "layout")
POINT = "ss temp=125"
ROWS = ("settling", "ota_step_error")


@pytest.fixture(scope="module")
def values():
    try:
        return read_values(VALUES, ROWS, NETLIST, POINT)
    except ValuesError as error:
        pytest.fail(str(error))


def test_both_benches_were_read(values):
    print(f"\nat {POINT} on the {NETLIST} netlist: integrator settle {values['settling']:.4g} %, "
          f"OTA step bench {values['ota_step_error']:.4g} %")
    assert values["settling"] > 0 and values["ota_step_error"] > 0


# The OTA step bench puts the same OTA in the phase-2 network with the switch RC that the budget
# gives the integrator's own switches (0.2 ns with Cs) and the same loads, so the two figures
# should agree to within their rounding of the network; a factor of 1.5 either way still tells a
# missing part of the network or a read at the wrong edge.
@pytest.mark.xfail(reason="extracted at ss 125 C in the sign-off run: the integrator leaves 6.1 % of "
                          "the step where the OTA in its ideal-switch network leaves 0.30 %, so the "
                          "integrator's own switches, wiring or clocking cost the rest (doc/integrator.md)")
def test_integrator_settles_like_its_ota(values):
    ratio = values["settling"] / values["ota_step_error"]
    assert 1 / 1.5 <= ratio <= 1.5, \
        f"integrator {values['settling']:.4g} % against {values['ota_step_error']:.4g} % ({ratio:.3g} times)"

from pathlib import Path

import pytest

from lubeloop import extraction, integrator_sizer, supply_hand
from lubeloop.integrator_sizer import HOLD_WIDTH, LOGIC_N, LOGIC_P, VDD

CASES = Path(__file__).resolve().parent / "cases" / "supply_hand"
TWO_BITS = CASES / "two_bits.spice"
POINT = ("ss", 125)
# four periods of two bits, the first skipped
BITS = ["10", "01", "11", "00"]
PERIODS = 3


@pytest.fixture(scope="module")
def sizer():
    return supply_hand.make_sizer()


def hand(sizer, path=TWO_BITS, bits=BITS):
    return supply_hand.hand_supply(path, POINT, bits=bits, skip=1, sizer=sizer)


def edited(tmp_path, drop=(), replace=()):
    """The two-bit case without the lines that start with any of drop, and with replacements."""
    lines = [line for line in TWO_BITS.read_text().splitlines()
             if not any(line.startswith(f"{name} ") for name in drop)]
    text = "\n".join(lines) + "\n"
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


# nets found by their devices
def test_nets_of_the_two_bit_case():
    nets = supply_hand.find_nets(extraction.read_netlist(TWO_BITS, "integrator"), bits=2)
    assert nets["nand"] == {"x_up[0]_gp": (0, False), "x_up[1]_gp": (1, False),
                            "x_un[0]_gp": (0, True), "x_un[1]_gp": (1, True)}
    assert set(nets["mid"]) == {f"x_u{side}[{k}]_x_nand_mid" for side in "pn" for k in range(2)}
    # a driver and its NAND2 follow the unit's inverse bit: d[1] on the n side
    assert nets["driver"]["x_un[1]_gn"] == (1, False)
    assert nets["refn_nand"]["x_up[0]_gnb"] == (0, True)
    assert set(nets["refn_mid"]) == {f"x_u{side}[{k}]_x_refn_nand_mid" for side in "pn" for k in range(2)}
    assert nets["inverter"] == {"db[0]": 0, "db[1]": 1}


def test_rising_edges_follow_the_bits():
    nets = supply_hand.find_nets(extraction.read_netlist(TWO_BITS, "integrator"), bits=2)
    rises = supply_hand.rising_edges(nets, BITS, range(1, 4))
    # NAND2 outputs rise in the periods their bit is high, drivers when the unit's bit is low
    assert [rises[f"x_up[{k}]_gp"] for k in range(2)] == [1, 2]
    assert [rises[f"x_un[{k}]_gp"] for k in range(2)] == [2, 1]
    assert [rises[f"x_up[{k}]_gn"] for k in range(2)] == [2, 1]
    assert [rises[f"x_un[{k}]_gn"] for k in range(2)] == [1, 2]
    assert rises["x_up[1]_x_nand_mid"] == rises["x_up[1]_gp"]
    assert rises["x_un[0]_gnb"] == rises["x_un[0]_x_refn_nand_mid"] == rises["x_un[0]_gn"]
    # db[k] rises as d[k] falls: d[0] falls into periods 1 and 3, d[1] into period 3
    assert [rises["db[0]"], rises["db[1]"]] == [2, 1]


# the figure
def test_wiring_is_every_capacitor_on_the_net_times_its_rises(sizer):
    parts = {part.name: part for part in hand(sizer).parts}
    # by hand from two_bits.spice, fF times rises: gp 2.0, 3, 5, 7 and the NAND middles 0.3, 0.5,
    # 0.7, 0.9; gn 3.0, 4, 6, 8; gnb 1.0, 1.2, 1.4, 1.6 and their middles 0.1 to 0.4; db[0] 1.5
    # twice and db[1] 2 once
    wiring = {"refp gates (NAND2)": (2.0 * 1 + 3 * 2 + 5 * 2 + 7 * 1) + (0.3 * 1 + 0.5 * 2 + 0.7 * 2 + 0.9 * 1),
              "refn gates (drivers)": 3.0 * 2 + 4 * 1 + 6 * 1 + 8 * 2,
              "gnb (refn NAND2)": (1.0 * 2 + 1.2 * 1 + 1.4 * 1 + 1.6 * 2) + (0.1 * 2 + 0.2 * 1 + 0.3 * 1 + 0.4 * 2),
              "db (bit inverters)": 1.5 * 2 + 2 * 1}
    for name, value in wiring.items():
        assert parts[name].wiring * 1e15 == pytest.approx(value / PERIODS, rel=1e-9)
    assert [parts[name].rises for name in wiring] == [12, 6, 12, 3]


def test_devices_are_the_sizer_s_gate_and_junction_terms(sizer):
    parts = {part.name: part for part in hand(sizer).parts}
    n15, p15 = sizer.gate_cap(LOGIC_N, POINT, 0.15), sizer.gate_cap(LOGIC_P, POINT, 0.15)
    junction_n = sizer.junction(LOGIC_N, POINT, 0.15, on=False)
    refp = 7.52 * sizer.switch_gate("refp", POINT, VDD - sizer.refp)
    refn = 5.08 * sizer.switch_gate("refn", POINT, sizer.refn)
    nand = refp + sizer.output_drains("nand2", 1.45, 3.74, POINT)
    middle = 2 * 1.45 * junction_n
    driver = refn + sizer.output_drains("refn_driver", 0.48, 2.89, POINT)
    inner = 0.48 * n15 + 2.89 * p15 + sizer.output_drains("refn_nand", 0.55, 1.64, POINT)
    inner_middle = 2 * 0.55 * junction_n
    # db[k] is the bit of an n side NAND2 and the inverse bit of a p side refn NAND2
    inverter = ((1.45 + 0.55) * n15 + 2 * HOLD_WIDTH * p15 + sizer.output_drains("inverter", 0.42, 1.5, POINT))
    expected = {"refp gates (NAND2)": 6 * (nand + middle), "refn gates (drivers)": 6 * driver,
                "gnb (refn NAND2)": 6 * (inner + inner_middle), "db (bit inverters)": 3 * inverter}
    for name, value in expected.items():
        assert parts[name].devices == pytest.approx(value / PERIODS, rel=1e-9)


def test_total_is_the_ota_and_the_toggled_charge(sizer):
    result = hand(sizer)
    assert result.ota == pytest.approx(483.2e-6)
    assert result.switching == pytest.approx(result.toggled * VDD / supply_hand.PERIOD)
    assert result.total == pytest.approx(result.ota + result.switching)
    text = supply_hand.render(result)
    assert f"{result.total * 1e6:8.2f}" in text.splitlines()[-1]


def test_nand_devices_are_toggled_s_terms_without_the_wire(sizer):
    # the sizer's toggled() with its 2 fF wire a net taken out gives the device part of a unit
    widths = {"refp": 7.52, "refn": 5.08}
    sizes = {"nand2": (1.45, 3.74), "refn_driver": (0.48, 2.89), "refn_nand": (0.55, 1.64), "inverter": (0.42, 1.5)}
    loads = sizer.gate_loads(widths, sizes, POINT)
    nand = loads["nand2"] - integrator_sizer.WIRE + sizer.output_drains("nand2", *sizes["nand2"], POINT)
    inner = loads["refn_nand"] - integrator_sizer.WIRE + sizer.output_drains("refn_nand", *sizes["refn_nand"], POINT)
    parts = {part.name: part for part in hand(sizer).parts}
    junction_n = sizer.junction(LOGIC_N, POINT, 0.15, on=False)
    assert parts["refp gates (NAND2)"].devices == pytest.approx(2 * (nand + 2 * 1.45 * junction_n), rel=1e-9)
    assert parts["gnb (refn NAND2)"].devices == pytest.approx(2 * (inner + 2 * 0.55 * junction_n), rel=1e-9)


# agreement with the bench
@pytest.mark.parametrize("bench, inside", [(659.9, True), (660.1, False), (540.1, True), (539.9, False)])
def test_tolerance_both_ways(bench, inside):
    assert supply_hand.agrees(600.0, bench, tolerance=0.1) is inside


def test_agreement_needs_positive_figures():
    with pytest.raises(supply_hand.HandError, match="positive"):
        supply_hand.agrees(600.0, 0.0)


# inputs that must fail
def test_missing_netlist_fails(sizer, tmp_path):
    with pytest.raises(supply_hand.HandError, match="cannot read"):
        hand(sizer, tmp_path / "no_such.spice")


def test_garbled_netlist_fails(sizer):
    with pytest.raises(supply_hand.HandError, match="cannot read this line"):
        hand(sizer, CASES / "garbled.spice")


def test_netlist_of_another_cell_fails(sizer, tmp_path):
    path = edited(tmp_path, replace=[(".subckt integrator", ".subckt ota")])
    with pytest.raises(supply_hand.HandError, match="only one subcircuit"):
        hand(sizer, path)


def test_net_without_wiring_fails(sizer, tmp_path):
    with pytest.raises(supply_hand.HandError, match=r"no capacitor touches x_un\[1\]_gn"):
        hand(sizer, edited(tmp_path, drop=["C62"]))


def test_missing_switch_fails(sizer, tmp_path):
    with pytest.raises(supply_hand.HandError, match="3 refn switch gates"):
        hand(sizer, edited(tmp_path, drop=["X66", "X67"]))


def test_missing_driver_fails(sizer, tmp_path):
    with pytest.raises(supply_hand.HandError, match=r"x_un\[1\]_gn: driven from nothing"):
        hand(sizer, edited(tmp_path, drop=["X68", "X69"]))


def test_refn_nand_on_the_wrong_bit_fails(sizer, tmp_path):
    path = edited(tmp_path, replace=[("X30 x_up[1]_gnb db[1]", "X30 x_up[1]_gnb db[0]"),
                                     ("X32 x_up[1]_gnb db[1]", "X32 x_up[1]_gnb db[0]")])
    with pytest.raises(supply_hand.HandError, match="refn NAND2 gates do not take"):
        hand(sizer, path)


def test_missing_bit_inverter_fails(sizer, tmp_path):
    with pytest.raises(supply_hand.HandError, match=r"db\[1\] is neither"):
        hand(sizer, edited(tmp_path, drop=["X82", "X83"]))


def test_unit_on_the_wrong_bit_fails(sizer, tmp_path):
    path = edited(tmp_path, replace=[("X22 x_up[1]_gp d[1]", "X22 x_up[1]_gp d[0]"),
                                     ("X24 x_up[1]_gp d[1]__label30xt2", "X24 x_up[1]_gp d[0]")])
    with pytest.raises(supply_hand.HandError, match="once each"):
        hand(sizer, path)


def test_codes_wider_than_the_netlist_fail(sizer):
    with pytest.raises(supply_hand.HandError, match="4 refp switch gates .* 8 expected"):
        hand(sizer, bits=["1000", "0100", "0010"])


def test_point_missing_from_the_ota_table_fails(sizer):
    with pytest.raises(supply_hand.HandError, match="0 rows for ss 100"):
        supply_hand.hand_supply(TWO_BITS, ("ss", 100), bits=BITS, skip=1, sizer=sizer)


def test_garbled_ota_table_fails(tmp_path):
    path = tmp_path / "accept.txt"
    path.write_text("| point | A0 dB |\n|---|---|\n| ss 125 | 50.0 |\n")
    with pytest.raises(supply_hand.HandError, match="no supply uA column"):
        supply_hand.ota_current(POINT, path)
    path.write_text("| point | supply uA |\n|---|---|\n| ss 125 | n/a |\n")
    with pytest.raises(supply_hand.HandError, match="not a number"):
        supply_hand.ota_current(POINT, path)


def test_too_few_periods_fail(sizer):
    with pytest.raises(supply_hand.HandError, match="none left"):
        hand(sizer, bits=["10"])


def test_command_line(capsys):
    assert supply_hand.main([str(CASES / "garbled.spice")]) == 1
    assert "FAIL" in capsys.readouterr().err

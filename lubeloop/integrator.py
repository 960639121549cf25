"""First integrator: its cells, their devices and the nets that join them.

The integrator is fully differential with bottom-plate sampling. Each side has 31 DAC units;
a unit is one MIM capacitor whose own plate (tp) takes the input in phase 1 and refp or refn in
phase 2, chosen by its thermometer bit and gated by phi2d inside the unit. The other plates of
a side's units form the shared net (bpp, bpn), switched to vcmi in phase 1 and to the virtual
ground in phase 2. Ci lies from each virtual ground to the output on the same side, so outp
follows inp. The CMFB is switched-capacitor: Cc from each output to cmc, and Csc per side
between vcm and cmb in phase 1 and across Cc in phase 2.

Every schematic, layout and bench of the integrator takes its structure from here, and its
sizes from design/integrator.toml.
"""

from dataclasses import dataclass, field

from lubeloop.ota import Device

BITS = 31
PORTS = (["inp", "inn", "refp", "refn"] + [f"d[{k}]" for k in range(BITS - 1, -1, -1)] +
         ["phi1", "phi2", "phi1d", "phi2d", "vcm", "vcmi", "ibias", "outp", "outn", "vdd", "vss"])

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
# logic gates use standard-threshold devices, since the lvt PMOS leaks near 0.5 uA/um at ff 125 C
LOGIC_N = "nfet_01v8"
LOGIC_P = "pfet_01v8"
NATIVE = "nfet_03v3_nvt"
MIM = "cap_mim_m3_1"

# inner nets that benches read and the layout labels
PROBED = ["vgp", "vgn", "bpp", "bpn", "cmc", "cmb"]


@dataclass(frozen=True)
class Capacitor:
    """A MIM capacitor of `units` unit plates; the top plate (capm) comes first."""
    name: str
    role: str
    top: str
    bottom: str
    units: int


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: list
    devices: list
    capacitors: list
    instances: list


def inverter(name="inverter"):
    return Cell(name, ["a", "y", "vdd", "vss"], [
        Device("mp", f"{name}_p", LOGIC_P, "y", "a", "vdd", "vdd"),
        Device("mn", f"{name}_n", LOGIC_N, "y", "a", "vss", "vss"),
    ], [], [])


def nand2(name="nand2"):
    """NAND of a bit (a) and phi2d (b). The bit only changes while phi2d is low, so the PMOS on
    a never makes an edge. It only holds the output high and has a role of its own (hold)."""
    return Cell(name, ["a", "b", "y", "vdd", "vss"], [
        Device("mpa", f"{name}_hold", LOGIC_P, "y", "a", "vdd", "vdd"),
        Device("mpb", f"{name}_p", LOGIC_P, "y", "b", "vdd", "vdd"),
        Device("mna", f"{name}_n", LOGIC_N, "y", "a", "mid", "vss"),
        Device("mnb", f"{name}_n", LOGIC_N, "mid", "b", "vss", "vss"),
    ], [], [])


def refn_nand():
    return nand2("refn_nand")


def refn_driver():
    return inverter("refn_driver")


def dac_unit():
    """One unit of the capacitive DAC with its three switches and the gates of its bit.

    refp is passed while bit and phi2d are both high (a NAND into the PMOS switch), refn while
    bitb and phi2d are (a NAND and an inverter into the NMOS switch), so the two reference
    switches of a unit are never on together.
    """
    return Cell("dac_unit",
                ["in", "plate", "refp", "refn", "bit", "bitb", "phi1d", "phi2d", "vdd", "vss"], [
                    Device("m_in", "input", NATIVE, "tp", "phi1d", "in", "vss"),
                    Device("m_refp", "refp", PFET, "tp", "gp", "refp", "vdd"),
                    Device("m_refn", "refn", NFET, "tp", "gn", "refn", "vss"),
                ], [
                    Capacitor("c_s", "unit", "plate", "tp", 1),
                ], [
                    Instance("x_nand", "nand2", {"a": "bit", "b": "phi2d", "y": "gp",
                                                 "vdd": "vdd", "vss": "vss"}),
                    Instance("x_refn_nand", "refn_nand", {"a": "bitb", "b": "phi2d", "y": "gnb",
                                                          "vdd": "vdd", "vss": "vss"}),
                    Instance("x_refn_driver", "refn_driver", {"a": "gnb", "y": "gn",
                                                              "vdd": "vdd", "vss": "vss"}),
                ])


def integrator(ci_units, cc_units, csc_units):
    """The top cell. The p side's units take d[k] as their bit and db[k] as its inverse; the n
    side's take them the other way round."""
    devices, capacitors, instances = [], [], []

    for side in "pn":
        bp, vg, out = f"bp{side}", f"vg{side}", f"out{side}"

        # bottom-plate switches of the side
        devices.append(Device(f"m_vcmi_{side}", "vcmi", NATIVE, bp, "phi1", "vcmi", "vss"))
        devices.append(Device(f"m_vg_{side}", "vg", NATIVE, bp, "phi2", vg, "vss"))

        # Ci from the virtual ground to the output of the same side
        capacitors.append(Capacitor(f"c_i_{side}", "ci", vg, out, ci_units))

        # CMFB: Cc always across, Csc refreshed between vcm and cmb in phase 1
        xs, ys = f"cx{side}", f"cy{side}"
        capacitors.append(Capacitor(f"c_c_{side}", "cc", "cmc", out, cc_units))
        capacitors.append(Capacitor(f"c_sc_{side}", "csc", ys, xs, csc_units))
        devices.append(Device(f"m_cx1_{side}", "cmfb_vcm", NATIVE, xs, "phi1", "vcm", "vss"))
        devices.append(Device(f"m_cy1_{side}", "cmfb_cmb", NATIVE, ys, "phi1", "cmb", "vss"))
        devices.append(Device(f"m_cx2_{side}", "cmfb_out", NATIVE, xs, "phi2", out, "vss"))
        devices.append(Device(f"m_cy2_{side}", "cmfb_cmc", NATIVE, ys, "phi2", "cmc", "vss"))

    for k in range(BITS):
        instances.append(Instance(f"x_bit{k}", "inverter", {"a": f"d[{k}]", "y": f"db[{k}]",
                                                              "vdd": "vdd", "vss": "vss"}))
    for side, source, inverse in (("p", "d", "db"), ("n", "db", "d")):
        for k in range(BITS):
            instances.append(Instance(f"x_u{side}{k}", "dac_unit", {
                "in": f"in{side}", "plate": f"bp{side}", "refp": "refp", "refn": "refn",
                "bit": f"{source}[{k}]", "bitb": f"{inverse}[{k}]", "phi1d": "phi1d", "phi2d": "phi2d",
                "vdd": "vdd", "vss": "vss"}))

    # outp feeds back to the OTA's inn, so the p side's virtual ground is inn
    instances.append(Instance("x_ota", "ota", {
        "inp": "vgn", "inn": "vgp", "outp": "outp", "outn": "outn", "cmc": "cmc", "cmb": "cmb",
        "ibias": "ibias", "vdd": "vdd", "vss": "vss"}))

    return Cell("integrator", list(PORTS), devices, capacitors, instances)


def cells(ci_units, cc_units, csc_units):
    """Every cell of ours below and including the integrator, leaves first (the ota apart)."""
    return [inverter(), nand2(), refn_nand(), refn_driver(), dac_unit(),
            integrator(ci_units, cc_units, csc_units)]


def nets(cell):
    found = set(cell.ports)
    for d in cell.devices:
        found |= {d.drain, d.gate, d.source, d.body}
    for c in cell.capacitors:
        found |= {c.top, c.bottom}
    for i in cell.instances:
        found |= set(i.pins.values())
    return sorted(found)

"""Folded-cascode OTA: devices and their connections, for either input-pair polarity."""

from dataclasses import dataclass

PORTS = ["inp", "inn", "outp", "outn", "cmc", "cmb", "ibias", "vdd", "vss"]

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


def devices(polarity="nmos"):
    """Every transistor of the OTA for the given input-pair polarity.

    The NMOS-pair version folds into PMOS sources at vdd and returns through
    NMOS cascodes and sinks to vss; half of each sink is driven by cmc.  The
    PMOS-pair version is the mirror image, with cmc on half of each top source.
    The bias network is the same for both: ibias enters the reference diode,
    and the four bias voltages follow from it.
    """
    if polarity not in ("nmos", "pmos"):
        raise ValueError(f"polarity must be nmos or pmos, not {polarity!r}")

    pair, fold = (NFET, PFET) if polarity == "nmos" else (PFET, NFET)
    pair_rail, fold_rail = ("vss", "vdd") if polarity == "nmos" else ("vdd", "vss")
    pair_bias, pair_casc = ("vbn", "vbnc") if polarity == "nmos" else ("vbp", "vbpc")
    fold_bias, fold_casc = ("vbp", "vbpc") if polarity == "nmos" else ("vbn", "vbnc")
    cm_bias = pair_bias

    d = []

    # input pair and tail
    d.append(Device("m_pair_p", "pair", pair, "fold_n", "inp", "tail", pair_rail))
    d.append(Device("m_pair_n", "pair", pair, "fold_p", "inn", "tail", pair_rail))
    d.append(Device("m_tail", "tail", pair, "tail", pair_bias, pair_rail, pair_rail))

    # folding sources and their cascodes
    d.append(Device("m_src_n", "src", fold, "fold_n", fold_bias, fold_rail, fold_rail))
    d.append(Device("m_src_p", "src", fold, "fold_p", fold_bias, fold_rail, fold_rail))
    d.append(Device("m_fcas_n", "fcas", fold, "outn", fold_casc, "fold_n", fold_rail))
    d.append(Device("m_fcas_p", "fcas", fold, "outp", fold_casc, "fold_p", fold_rail))

    # return cascodes and sinks, half of each sink under cmc
    d.append(Device("m_rcas_n", "rcas", pair, "outn", pair_casc, "ret_n", pair_rail))
    d.append(Device("m_rcas_p", "rcas", pair, "outp", pair_casc, "ret_p", pair_rail))
    d.append(Device("m_sink_n", "sink", pair, "ret_n", cm_bias, pair_rail, pair_rail))
    d.append(Device("m_sink_p", "sink", pair, "ret_p", cm_bias, pair_rail, pair_rail))
    d.append(Device("m_cmfb_n", "cmfb", pair, "ret_n", "cmc", pair_rail, pair_rail))
    d.append(Device("m_cmfb_p", "cmfb", pair, "ret_p", "cmc", pair_rail, pair_rail))

    # Bias network. ibias enters a diode of low current density (vbr), whose mirrors feed the
    # PMOS branches with little VDSAT, so that they stay saturated under the PMOS diodes at the
    # slow corner. vbp and vbn come from cascoded (Sooch) branches, so that the sources they
    # bias copy them at the folded branch's VDS; vbpc and vbnc come from diodes of their own.
    d.append(Device("mb_nref", "b_nref", NFET, "vbr", "vbr", "vss", "vss"))
    d.append(Device("mb_pmir", "b_nmir", NFET, "vbp", "vbr", "vss", "vss"))
    d.append(Device("mb_pcas", "b_pcas", PFET, "vbp", "vbpc", "bp_mid", "vdd"))
    d.append(Device("mb_psrc", "b_psrc", PFET, "bp_mid", "vbp", "vdd", "vdd"))
    d.append(Device("mb_pdmir", "b_nmir", NFET, "vbpc", "vbr", "vss", "vss"))
    d.append(Device("mb_pdiode", "b_pdiode", PFET, "vbpc", "vbpc", "vdd", "vdd"))
    d.append(Device("mb_nsrc", "b_psrc", PFET, "bn_top", "vbp", "vdd", "vdd"))
    d.append(Device("mb_nsrcc", "b_pcas", PFET, "vbn", "vbpc", "bn_top", "vdd"))
    d.append(Device("mb_ncas", "b_ncas", NFET, "vbn", "vbnc", "bn_mid", "vss"))
    d.append(Device("mb_nsink", "b_nsink", NFET, "bn_mid", "vbn", "vss", "vss"))
    d.append(Device("mb_csrc", "b_psrc", PFET, "vbnc", "vbp", "vdd", "vdd"))
    d.append(Device("mb_ndiode", "b_ndiode", NFET, "vbnc", "vbnc", "vss", "vss"))

    # ibias is the reference diode's node (vbr); cmb is the bias that cmc
    # sits at when the outputs are at their common mode
    rename = {"vbr": "ibias", cm_bias: "cmb"}
    return [
        Device(x.name, x.role, x.kind,
               *(rename.get(n, n) for n in (x.drain, x.gate, x.source, x.body)))
        for x in d
    ]


def nets(polarity="nmos"):
    return sorted({n for x in devices(polarity) for n in (x.drain, x.gate, x.source, x.body)})

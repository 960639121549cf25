"""What the first integrator must achieve, derived from the behavioural loop of the design case."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lubeloop import loop as lp
from lubeloop import ntf

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
OUTPUT = ROOT / "design" / "requirements.toml"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class RequirementsError(ValueError):
    pass


@dataclass(frozen=True)
class DesignCase:
    structure: str = "proposed"
    order: int = 3
    bits: int = 5
    osr: int = 16
    fs: float = 64e6
    input_dbfs: float = -2.5
    vref: float = 0.6              # full scale, differential peak, V
    tone_high: float = 1.95e6      # near fB
    tone_low: float = 0.39e6       # below fB/5, so harmonics up to the fifth are in band
    runs: int = 40
    seed: int = 1

    @property
    def amplitude(self):
        return ntf.amplitude_from_dbfs(self.input_dbfs)

    def tones(self, record=lp.RECORD):
        return [lp.tone_bin(self.tone_high, self.fs, record), lp.tone_bin(self.tone_low, self.fs, record)]


# port timing of the integrator, ns
TIMING = {"period": 15.625, "phi1_rise": 0.0, "phi1_fall": 5.8125, "phi1d_fall": 5.9625,
          "phi2_rise": 7.8125, "phi2_fall": 15.375, "phi2d_fall": 15.525}

# Budget values the noise row is sized with until the sizer measures them. The virtual-ground
# parasitic is the OTA input capacitance that the OTA sizer allows; the output load is the
# external 0.15 pF, Cc of the CMFB, the OTA's own output devices and wiring.
NOISE_INPUTS = {"temperature_c": 125.0, "gamma": 0.73, "noise_factor": 3.0,
                "virtual_ground_pf": 0.15, "output_load_pf": 0.31, "flicker_uvrms": 10.0,
                "margin": 0.10}

UNITS = 31
WIDTH_GRID = 0.005                  # um
SNDR_MARGIN_DB = 3.0
# differential output where the tanh curve's incremental gain is 3 dB down, over vsat
KNEE = math.sqrt(1 - 10 ** (-3 / 20))

# grids of the sweeps, each effect alone with the noise at its limit
GAIN_DB = tuple(range(0, 62, 2))
SETTLING = tuple(float(f"{v:.3g}") for v in np.geomspace(0.0005, 0.9, 28))
RANGE_VPP = tuple(round(0.25 + 0.025 * i, 3) for i in range(25))
SLEW = tuple(float(f"{v:.3g}") for v in np.geomspace(0.05, 4.0, 28))   # Vref per phase 2


# noise expressions

def kelvin(celsius):
    value = celsius + KELVIN
    if not value > 0:
        raise RequirementsError(f"temperature {celsius} C is below absolute zero")
    return value


def ktc_noise(cs, osr, celsius):
    """In-band kT/C noise of both phases, input-referred: 4kT/(Cs OSR), V rms."""
    ntf.check_positive("Cs", cs)
    ntf.check_positive("OSR", osr)
    return math.sqrt(4 * BOLTZMANN * kelvin(celsius) / (cs * osr))


def ota_noise(gamma, noise_factor, beta, load, osr, celsius):
    """In-band OTA noise sampled in phase 2, input-referred: 2kT gamma NF beta/(C_Leff OSR), V rms."""
    for name, value in (("gamma", gamma), ("NF", noise_factor), ("beta", beta),
                        ("C_Leff", load), ("OSR", osr)):
        ntf.check_positive(name, value)
    if beta > 1:
        raise RequirementsError(f"beta {beta} is above 1")
    return math.sqrt(2 * BOLTZMANN * kelvin(celsius) * gamma * noise_factor * beta / (load * osr))


def noise_budget(cs, ratio, osr, inputs=NOISE_INPUTS):
    """Noise parts in V rms for this Cs (as built, F) and Cs/Ci."""
    ci = cs / ratio
    parasitic = inputs["virtual_ground_pf"] * 1e-12
    beta = ci / (ci + cs + parasitic)
    load = inputs["output_load_pf"] * 1e-12 + ci * (1 - beta)
    celsius = inputs["temperature_c"]
    ktc = ktc_noise(cs, osr, celsius)
    ota = ota_noise(inputs["gamma"], inputs["noise_factor"], beta, load, osr, celsius)
    flicker = inputs["flicker_uvrms"] * 1e-6
    return {"beta": beta, "c_leff": load, "ktc": ktc, "ota": ota, "flicker": flicker,
            "total": math.sqrt(ktc ** 2 + ota ** 2 + flicker ** 2)}


def size_cs(ratio, osr, limit_uvrms, inputs=NOISE_INPUTS, units=UNITS, pdk_root=None):
    """Least unit width on the grid whose Cs at the low capacitor corner meets the noise limit
    less its margin. Returns (width um, noise parts at cap low)."""
    target = limit_uvrms * 1e-6 / (1 + inputs["margin"])

    def parts(width):
        return noise_budget(units * lp.mim_capacitance(width, "low", pdk_root), ratio, osr, inputs)

    if inputs["flicker_uvrms"] * 1e-6 >= target:
        raise RequirementsError("the flicker allowance alone exceeds the noise target")
    low, high = WIDTH_GRID, WIDTH_GRID
    while parts(high)["total"] > target:
        high *= 2
        if high > 200:
            raise RequirementsError("no unit up to 200 um meets the noise target")
    while high - low > WIDTH_GRID / 2:
        middle = (low + high) / 2
        if parts(middle)["total"] > target:
            low = middle
        else:
            high = middle
    width = math.ceil(high / WIDTH_GRID - 1e-9) * WIDTH_GRID
    return round(width, 3), parts(width)


# limits

def read_limits(path=LIMITS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RequirementsError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RequirementsError(f"{path}: {error}") from None
    limits = {}
    for row in data.get("spec", []):
        if "min" in row or "max" in row:
            limits[row.get("name")] = row
    needed = ("dc_gain", "settling", "range", "noise", "sndr")
    missing = [name for name in needed if name not in limits]
    if missing:
        raise RequirementsError(f"{path} has no limit for {', '.join(missing)}")
    return {"dc_gain_db": float(limits["dc_gain"]["min"]),
            "settling_pct": float(limits["settling"]["max"]),
            "range_vpp": float(limits["range"]["min"]),
            "noise_uvrms": float(limits["noise"]["max"]),
            "sndr_db": float(limits["sndr"]["min"])}


# sweeps

def vsat_for_range(linear_vpp, vref):
    """tanh saturation level, in Vref, whose 3 dB linear range is linear_vpp."""
    return linear_vpp / (2 * KNEE) / vref


def sweep(loop, case, sigma, noise, stages, record=lp.RECORD):
    """Worst SNDR, over the runs and both tones, and the clean flag of each stage in the list."""
    runs = []
    for stage in stages:
        one = lp.Runs.mismatch(loop, case.tones(record), loop.amplitude, case.runs, sigma=sigma,
                               seed=case.seed)
        one.first = stage
        one.noise = noise
        runs.append(one)
    result = lp.simulate(loop, lp.stack(*runs), record=record)
    size = 2 * case.runs
    worst, clean = [], []
    for i in range(len(stages)):
        part = slice(i * size, (i + 1) * size)
        _, value = lp.worst(result.sndr[part], result.clean[part])
        worst.append(value)
        clean.append(bool(np.all(result.clean[part])))
    return worst, clean, result


def boundary(values, worst, target, harder_first):
    """The easiest grid value whose worst SNDR, and that of every harder one, meets target.

    harder_first says whether the grid runs from the hardest requirement to the easiest. None
    when even the hardest value misses."""
    passed = [not math.isnan(w) and w >= target for w in worst]
    order = range(len(values)) if harder_first else range(len(values) - 1, -1, -1)
    best = None
    for i in order:
        if not passed[i]:
            break
        best = values[i]
    return best


def derive(case=DesignCase(), record=lp.RECORD, limits=None, pdk_root=None, log=print):
    limits = read_limits() if limits is None else limits
    loop = lp.design_loop(case.structure, case.order, case.bits, case.osr, case.amplitude,
                          case.tones(record), record=record)
    delta = loop.delta
    first = loop.order - 1
    peak_unit = loop.peaks[first] * case.vref
    bound = (2 + delta) * loop.lsb / 2 * case.vref
    ratio = loop.cs_over_ci
    log(f"loop scaled: Cs/Ci = {ratio:.4f}, unit-gain peak of H_{loop.order} {peak_unit * 1e3:.2f} mV "
        f"(bound {bound * 1e3:.2f} mV)")

    width, parts = size_cs(ratio, case.osr, limits["noise_uvrms"], pdk_root=pdk_root)
    unit = lp.mim_capacitance(width, "nom", pdk_root)
    sigma = lp.mim_sigma(width, pdk_root)
    log(f"Cs: {UNITS} units of {width} um, {UNITS * unit * 1e12:.4f} pF, sigma {sigma * 100:.4f} %")

    noise = limits["noise_uvrms"] * 1e-6 / case.vref
    target = limits["sndr_db"] + SNDR_MARGIN_DB
    ideal_range = vsat_for_range(limits["range_vpp"], case.vref)
    spec_gain = 10 ** (limits["dc_gain_db"] / 20)

    base, base_clean, base_result = sweep(loop, case, sigma, noise, [lp.Stage()], record)
    log(f"mismatch runs with the noise at its limit: worst SNDR {base[0]:.2f} dB")

    # each figure swept with the others at their limits
    spec_settling = limits["settling_pct"] / 100
    spec = {"gain": spec_gain, "vsat": ideal_range, "settling": spec_settling}

    def stages(name, values, convert):
        return [lp.Stage(**{**spec, name: convert(value)}) for value in values]

    gain, _, _ = sweep(loop, case, sigma, noise,
                       stages("gain", GAIN_DB, lambda g: 10 ** (g / 20)), record)
    need_gain = boundary(GAIN_DB, gain, target, harder_first=False)
    log(f"DC gain swept: least {need_gain} dB")

    settle, _, _ = sweep(loop, case, sigma, noise, stages("settling", SETTLING, float), record)
    need_settle = boundary(SETTLING, settle, target, harder_first=True)
    log(f"settling swept: largest {need_settle}")

    ranges, _, _ = sweep(loop, case, sigma, noise,
                         stages("vsat", RANGE_VPP, lambda r: vsat_for_range(r, case.vref)), record)
    need_range = boundary(RANGE_VPP, ranges, target, harder_first=False)
    log(f"range swept: least {need_range} Vpp")

    slews, _, _ = sweep(loop, case, sigma, noise, stages("slew", SLEW, float), record)
    need_slew = boundary(SLEW, slews, target, harder_first=False)
    log(f"slew swept: least {need_slew} Vref per phase 2")

    missing = [name for name, value in (("DC gain", need_gain), ("settling", need_settle),
                                        ("range", need_range), ("slew", need_slew)) if value is None]
    if missing:
        raise RequirementsError(f"no grid value meets {target} dB for {', '.join(missing)}")
    at_limits, _, _ = sweep(loop, case, sigma, noise, [lp.Stage(**spec)], record)
    at_limits = at_limits[0]
    log(f"all at the limits, slew unlimited: {at_limits:.2f} dB")

    phase2 = (TIMING["phi2_fall"] - TIMING["phi2_rise"]) * 1e-9
    return {
        "case": case, "record": record, "limits": limits, "delta": delta, "ratio": ratio,
        "peak_unit": peak_unit, "bound": bound, "peaks": loop.peaks, "width": width, "unit": unit,
        "sigma": sigma, "parts": parts, "target": target, "base": base[0],
        "overloads": int(base_result.overloads.sum()),
        "beyond": int(base_result.beyond.sum()),
        "need_gain": need_gain, "need_settle": need_settle, "need_range": need_range,
        "need_slew": need_slew, "slew_v_per_us": need_slew * case.vref / phase2 * 1e-6,
        "at_limits": at_limits,
        "sweeps": {"gain": (GAIN_DB, gain), "settling": (SETTLING, settle),
                   "range": (RANGE_VPP, ranges), "slew": (SLEW, slews)},
    }


# output

def _number(value, digits=6):
    return f"{value:.{digits}g}"


def render(found):
    case = found["case"]
    limits = found["limits"]
    parts = found["parts"]
    cs = UNITS * found["unit"]
    lines = [
        "# Generated by lubeloop.requirements (python3 -m lubeloop.requirements); do not edit.",
        "# Requirements of the first integrator, derived from the behavioural loop of the design case.",
        "",
        "[design_case]",
        f'structure = "{case.structure}"',
        f"order = {case.order}",
        f"bits = {case.bits}",
        f"osr = {case.osr}",
        f"fs_hz = {_number(case.fs)}",
        f"input_dbfs = {case.input_dbfs}",
        f"vref_v = {case.vref}",
        f"tone_bins = [{', '.join(str(b) for b in case.tones(found['record']))}]",
        "tones_hz = [" + ", ".join(_number(b * case.fs / found["record"], 7)
                                   for b in case.tones(found["record"])) + "]",
        f"mismatch_runs = {case.runs}",
        f"seed = {case.seed}",
        f"record = {found['record']}",
        f"delta = {_number(found['delta'], 7)}",
        "",
        "[timing]",
        "# port timing, ns",
    ]
    lines += [f"{name}_ns = {value}" for name, value in TIMING.items()]
    lines += [
        "",
        "[scaling]",
        "# integrator outputs peak at half the input peak",
        f"unit_gain_peak_mv = {found['peak_unit'] * 1e3:.3f}",
        f"unit_gain_bound_mv = {found['bound'] * 1e3:.3f}",
        f"output_peak_v = {case.amplitude * case.vref / 2:.4f}",
        f"cs_over_ci = {found['ratio']:.4f}",
        "cs_over_ci_tolerance_pct = 5",
        "",
        "[capacitors]",
        f"units = {UNITS}",
        f"unit_width_um = {found['width']}",
        f"unit_ff = {found['unit'] * 1e15:.3f}",
        f"cs_pf = {cs * 1e12:.4f}",
        f"ci_pf = {cs / found['ratio'] * 1e12:.4f}",
        f"unit_sigma_pct = {found['sigma'] * 100:.4f}",
        "",
        "[noise]",
        "# input-referred, in band, at the low capacitor corner",
    ]
    lines += [f"{name} = {value}" for name, value in NOISE_INPUTS.items()]
    lines += [
        f"beta = {parts['beta']:.4f}",
        f"c_leff_pf = {parts['c_leff'] * 1e12:.4f}",
        f"ktc_uvrms = {parts['ktc'] * 1e6:.2f}",
        f"ota_uvrms = {parts['ota'] * 1e6:.2f}",
        f"total_uvrms = {parts['total'] * 1e6:.2f}",
        f"limit_uvrms = {limits['noise_uvrms']:g}",
        "",
        "[loop_needs]",
        "# least (or largest) value on the grid at which the worst SNDR of the mismatch runs at",
        "# both tones still meets the SNDR limit plus the margin, with the noise and the other",
        "# figures of the first integrator at their limits",
        f"sndr_target_db = {found['target']:g}",
        f"sndr_with_noise_db = {found['base']:.2f}",
        f"dc_gain_db = {found['need_gain']}",
        f"settling_error_pct = {found['need_settle'] * 100:.3g}",
        f"linear_range_vpp = {found['need_range']}",
        f"slew_v_per_us = {found['slew_v_per_us']:.1f}",
        f"sndr_all_limits_db = {found['at_limits']:.2f}",
    ]
    return "\n".join(lines) + "\n"


def table(found):
    limits = found["limits"]
    parts = found["parts"]
    rows = [
        ("Cs/Ci", f"{found['ratio']:.3f}", "within 5 % of 2.98 (design review R1)"),
        ("unit-gain peak of the first integrator", f"{found['peak_unit'] * 1e3:.2f} mV",
         f"bound (2 + delta) LSB/2 = {found['bound'] * 1e3:.2f} mV"),
        ("Cs per side, 31 units", f"{UNITS * found['unit'] * 1e12:.3f} pF",
         f"noise {parts['total'] * 1e6:.1f} uVrms at cap low against {limits['noise_uvrms']:g} "
         f"less {NOISE_INPUTS['margin'] * 100:.0f} %"),
        ("DC gain", f"{found['need_gain']} dB", f"limit {limits['dc_gain_db']:g} dB"),
        ("settling error", f"{found['need_settle'] * 100:.3g} %", f"limit {limits['settling_pct']:g} %"),
        ("linear range", f"{found['need_range']} Vpp", f"limit {limits['range_vpp']:g} Vpp"),
        ("slew rate", f"{found['slew_v_per_us']:.0f} V/us", "no row"),
        ("SNDR, all at the limits", f"{found['at_limits']:.2f} dB", f"limit {limits['sndr_db']:g} dB"),
    ]
    width = max(len(r[0]) for r in rows)
    return [f"{name:<{width}}  {value:>12}  {limit}" for name, value, limit in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lubeloop.requirements")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed file instead of writing it")
    args = parser.parse_args(argv)
    try:
        found = derive(log=lambda line: print(line, file=sys.stderr))
    except (RequirementsError, lp.LoopError, ntf.NtfError) as error:
        print(f"requirements: error: {error}", file=sys.stderr)
        return 2
    text = render(found)
    print("\n".join(table(found)))
    if args.check:
        try:
            committed = args.output.read_text()
        except OSError as error:
            print(f"requirements: cannot read {args.output}: {error.strerror}", file=sys.stderr)
            return 1
        if committed != text:
            print(f"requirements: {args.output} differs from what the loop gives now", file=sys.stderr)
            return 1
        print(f"{args.output} is what the loop gives")
        return 0
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}")
    return 0


def load(path=OUTPUT):
    """The requirements file as a dict; RequirementsError if missing, garbled or incomplete."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise RequirementsError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RequirementsError(f"{path}: {error}") from None
    needed = {"scaling": ("cs_over_ci", "unit_gain_peak_mv"),
              "capacitors": ("units", "unit_width_um", "cs_pf", "ci_pf"),
              "noise": ("total_uvrms", "beta", "c_leff_pf"),
              "loop_needs": ("dc_gain_db", "settling_error_pct", "linear_range_vpp")}
    for section, keys in needed.items():
        for key in keys:
            value = data.get(section, {}).get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RequirementsError(f"{path}: [{section}] {key} is missing or not a number")
    return data


if __name__ == "__main__":
    sys.exit(main())

"""The lubeloop command."""

import argparse
import math
import sys

import numpy as np

from lubeloop import ntf, topology


def ntf_report(order, osr, bits, fs, input_dbfs, structures):
    """Lines of the ntf command; NtfError on any bad argument, before anything is printed."""
    for structure in structures:
        ntf.check_order(order, structure.least_order, structure.title)
    osr = ntf.check_positive("OSR", osr)
    bits = ntf.check_bits(bits)
    fs = ntf.check_positive("fs", fs)
    amplitude = ntf.amplitude_from_dbfs(input_dbfs)

    band = fs / (2 * osr)
    ratio = ntf.notch_ratio(order)
    delta = ntf.delta_for(order, osr)
    norm = ntf.one_norm(order, delta)
    bound = ntf.overload_bound(order, bits, delta)
    inside = ntf.within_bound(amplitude, order, bits, delta)

    if order == 2:
        form = "1 - delta z^-1 + z^-2"
    else:
        power = "" if order == 3 else f"^{order - 2}"
        form = f"(1 - z^-1){power} (1 - delta z^-1 + z^-2)"
    level = f"{20 * math.log10(float(bound)):.3f} dBFS" if bound > 0 else "no input meets it"

    lines = [
        f"order L = {order}, OSR = {osr:g}, {bits}-bit quantizer, fs = {fs / 1e6:g} MHz, fB = {band / 1e6:g} MHz",
        f"NTF = {form}",
        f"notch f0 = sqrt({2 * order - 3}/{2 * order - 1}) fB = {float(ratio):.6f} fB = {float(ratio) * band / 1e6:.6g} MHz",
        f"delta = 2 cos(2 pi f0/fs) = {float(delta):.6f}",
        f"1-norm of the NTF = {float(norm):.6f} from the impulse response, "
        f"(2 + delta) 2^(L-2) = {float((2 + delta) * 2 ** (order - 2)):.6f}",
        f"overload bound = 1 - (1-norm - 2)/(2^N - 1) = {float(bound):.6f} of Vref ({level})",
        f"input {input_dbfs:g} dBFS = {amplitude:.6f} of Vref: "
        + ("inside the bound" if inside else "OUTSIDE the bound"),
    ]
    for structure in structures:
        orders = sorted(set(structure.table_orders) | {order})
        lines.append("")
        lines += topology.table_lines(structure, orders, order, delta)
    return lines


def loop_report(structure, runs, noise_uvrms, requirements_path):
    """Lines of the loop command: the design case with mismatch from the requirements' unit."""
    from lubeloop import loop as lp
    from lubeloop import requirements as rq

    case = rq.DesignCase(structure=structure, runs=runs)
    data = rq.load(requirements_path)
    width = data["capacitors"]["unit_width_um"]
    sigma = lp.mim_sigma(width)
    noise = ntf.check_positive("noise", noise_uvrms) * 1e-6 / case.vref if noise_uvrms else 0.0
    if runs < 1:
        raise rq.RequirementsError(f"runs must be at least 1, not {runs}")
    loop = lp.design_loop(structure, case.order, case.bits, case.osr, case.amplitude, case.tones())
    mismatch = lp.Runs.mismatch(loop, case.tones(), loop.amplitude, runs, sigma=sigma, seed=case.seed)
    mismatch.noise = noise
    result = lp.simulate(loop, mismatch)

    lines = [f"{topology.STRUCTURES[structure].title}, L = {case.order}, {case.bits} bits, OSR {case.osr}, "
             f"{case.input_dbfs:g} dBFS, {runs} runs, unit sigma {sigma * 100:.4f} % ({width} um), "
             f"injected noise {noise_uvrms:g} uVrms",
             f"Cs/Ci = {loop.cs_over_ci:.4f}, integrator peaks at unit gain: "
             + ", ".join(f"H_{k + 1} {p * case.vref * 1e3:.1f} mV" for k, p in enumerate(loop.peaks))]
    worst_of_tones = math.inf
    for i, tone in enumerate(case.tones()):
        part = slice(i * runs, (i + 1) * runs)
        row, value = lp.worst(result.sndr[part], result.clean[part])
        worst_of_tones = min(worst_of_tones, value) if not math.isnan(value) else math.nan
        frequency = tone * case.fs / lp.RECORD
        lines.append(f"tone {frequency / 1e6:.4f} MHz: worst SNDR "
                     + (f"{value:.2f} dB (run {row})" if not math.isnan(value) else f"none, run {row} is not clean")
                     + f", median {np.median(result.sndr[part]):.2f} dB, "
                     f"{int(np.sum(result.overloads[part] > 0))} runs overloaded, "
                     f"{int(np.sum(result.beyond[part].sum(axis=1) > 0))} left the bound")
    lines.append("worst of both tones: " + (f"{worst_of_tones:.2f} dB" if not math.isnan(worst_of_tones)
                                            else "none, a run is not clean"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lubeloop")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("ntf", help="FIR NTF, its bound and the loop coefficients")
    command.add_argument("--order", type=int, default=3, help="loop order L (default 3)")
    command.add_argument("--osr", type=float, default=16, help="oversampling ratio (default 16)")
    command.add_argument("--bits", type=int, default=5, help="quantizer bits (default 5)")
    command.add_argument("--fs", type=float, default=64e6, help="sampling rate in Hz (default 64e6)")
    command.add_argument("--input-dbfs", type=float, default=-2.5,
                         help="input peak against Vref in dB (default -2.5)")
    command.add_argument("--structure", choices=("both", *topology.STRUCTURES), default="both")

    command = commands.add_parser("loop", help="behavioural loop of the design case with mismatch runs")
    command.add_argument("--structure", choices=tuple(topology.STRUCTURES), default="proposed")
    command.add_argument("--runs", type=int, default=40, help="mismatch runs per tone (default 40)")
    command.add_argument("--noise-uvrms", type=float, default=0.0,
                         help="input-referred in-band noise injected at the first integrator")
    command.add_argument("--requirements", default="design/requirements.toml",
                         help="file whose unit capacitor sets the mismatch")

    args = parser.parse_args(argv)
    if args.command == "loop":
        from lubeloop.loop import LoopError
        from lubeloop.requirements import RequirementsError
        try:
            lines = loop_report(args.structure, args.runs, args.noise_uvrms, args.requirements)
        except (ntf.NtfError, LoopError, RequirementsError) as error:
            parser.exit(2, f"lubeloop loop: error: {error}\n")
        print("\n".join(lines))
        return 0
    if args.command == "ntf":
        if args.structure == "both":
            structures = (topology.PROPOSED, topology.TRADITIONAL)
        else:
            structures = (topology.STRUCTURES[args.structure],)
        try:
            lines = ntf_report(args.order, args.osr, args.bits, args.fs, args.input_dbfs, structures)
        except ntf.NtfError as error:
            parser.exit(2, f"lubeloop ntf: error: {error}\n")
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Behavioural loop of the FIR-NTF modulators, every mismatch run a row of one numpy array.

Signals are in units of Vref, the full-scale differential peak. The first integrator (H_L,
which takes u - v) samples the input on the DAC units and has its own model.
"""

import math
import numbers
import os
import re
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy as sp

from lubeloop import ntf, topology
from lubeloop.ntf import DELTA, Z

RECORD = 2 ** 16
WARMUP = 512
BLOCK = 2048


class LoopError(ValueError):
    pass


# loop structure from the topology models

@dataclass(frozen=True)
class Branch:
    target: int          # integrator number, 0 for the quantizer
    source: object       # "u", "v" or an integrator number
    delayed: bool
    value: float


def _branches(structure, order, delta):
    """Unscaled branches of the model with its solved coefficients at this delta."""
    model = structure.build(order)
    values = {symbol: value.subs(DELTA, delta)
              for symbol, value in topology.solve_coefficients(structure, order).items()}
    states = {symbol: int(symbol.name[1:]) for symbol in model.signals if symbol.name.startswith("x")}
    sources = dict(states)
    sources[topology.U] = "u"
    sources[topology.V] = "v"

    branches = []
    for equation in model.equations:
        poly = sp.Poly(sp.expand(equation.subs(values)), Z, *model.signals, topology.U, topology.Q)
        terms = {}
        for powers, coefficient in poly.terms():
            delay, rest = powers[0], powers[1:]
            symbols = [symbol for symbol, power in zip((*model.signals, topology.U, topology.Q), rest)
                       if power]
            if len(symbols) != 1 or sum(rest) != 1 or delay > 1:
                raise LoopError(f"{structure.title}: term {powers} is not one signal behind at most one delay")
            terms[(symbols[0], delay)] = float(coefficient)

        if terms.get((topology.V, 0)) == 1.0:
            target = 0
            own = {(topology.V, 0), (topology.Q, 0)}
        else:
            owners = [k for symbol, k in states.items()
                      if terms.get((symbol, 0)) == 1.0 and terms.get((symbol, 1)) == -1.0]
            if len(owners) != 1:
                raise LoopError(f"{structure.title}: an equation is neither an integrator nor the quantizer")
            target = owners[0]
            own = {(sp.Symbol(f"x{target}"), 0), (sp.Symbol(f"x{target}"), 1)}
        for (symbol, delay), coefficient in sorted(terms.items(), key=lambda item: str(item[0])):
            if (symbol, delay) in own or coefficient == 0:
                continue
            branches.append(Branch(target, sources[symbol], bool(delay), -coefficient))
    return tuple(branches)


def _sequence(order, branches):
    """Integrators in an order where every undelayed source is computed first."""
    needs = {k: {b.source for b in branches
                 if b.target == k and not b.delayed and isinstance(b.source, int)}
             for k in range(1, order + 1)}
    done = []
    while len(done) < order:
        ready = [k for k in range(order, 0, -1) if k not in done and needs[k] <= set(done)]
        if not ready:
            raise LoopError("the loop has a delay-free cycle")
        done.append(ready[0])
    return tuple(done)


@dataclass(frozen=True)
class Loop:
    structure: str
    order: int
    bits: int
    osr: float
    delta: float
    amplitude: float     # input amplitude the scaling was made for, Vref
    peaks: tuple         # unit-gain peak of each integrator, x1 first
    branches: tuple      # scaled
    sequence: tuple

    @property
    def levels(self):
        return 2 ** self.bits

    @property
    def units(self):
        return self.levels - 1

    @property
    def lsb(self):
        return 2 / self.units

    @property
    def first(self):
        return self.order

    def scales(self):
        """Output of each integrator over its unit-gain output."""
        return tuple(self.amplitude / 2 / peak for peak in self.peaks)

    @property
    def cs_over_ci(self):
        """Input capacitor of the first integrator over its integrating capacitor."""
        return next(b.value for b in self.branches if b.target == self.first and b.source == "u")

    def input_branches(self):
        return [b for b in self.branches if not (b.target == self.first and b.source in ("u", "v"))]


def _scale(branches, peaks, amplitude):
    target = amplitude / 2
    gain = {k + 1: target / peak for k, peak in enumerate(peaks)}
    scaled = []
    for b in branches:
        value = b.value
        if isinstance(b.source, int):
            value /= gain[b.source]
        if b.target:
            value *= gain[b.target]
        scaled.append(replace(b, value=value))
    return tuple(scaled)


def unscaled_loop(structure, order, bits, osr, amplitude, delta=None):
    structure = topology.STRUCTURES[structure] if isinstance(structure, str) else structure
    order = ntf.check_order(order, structure.least_order, structure.title)
    bits = ntf.check_bits(bits)
    osr = ntf.check_positive("OSR", osr)
    amplitude = ntf.check_positive("amplitude", amplitude)
    delta = float(ntf.delta_for(order, osr)) if delta is None else ntf.numeric_delta(delta)
    branches = _branches(structure, order, delta)
    first = [b for b in branches if b.target == order and b.source in ("u", "v")]
    if sorted((b.source, b.value, b.delayed) for b in first) != [("u", 1.0, True), ("v", -1.0, True)]:
        raise LoopError(f"{structure.title}: H_{order} does not take u - v behind one delay")
    return Loop(structure.key, order, bits, osr, delta, amplitude, (1.0,) * order, branches,
                _sequence(order, branches))


def design_loop(structure, order, bits, osr, amplitude, tones, record=RECORD, delta=None):
    """Loop scaled so that every integrator peaks at amplitude/2 in the ideal loop.

    The peaks are the largest of the ideal runs at the given tone bins."""
    loop = unscaled_loop(structure, order, bits, osr, amplitude, delta)
    runs = Runs.ideal(loop, tones, amplitude)
    result = simulate(loop, runs, record=record, bound=math.inf)
    result.require_clean("the unscaled ideal loop")
    peaks = tuple(float(p) for p in result.peaks.max(axis=0))
    return replace(loop, peaks=peaks, branches=_scale(loop.branches, peaks, amplitude))


# models and runs

@dataclass
class Stage:
    """Integrator model; every field is one value or one per run."""
    gain: object = math.inf       # opamp DC gain, V/V
    vsat: object = math.inf       # output saturation, Vref; a tanh curve when the gain is finite
    settling: object = 0.0        # part of a small step left at the end of phase 2
    slew: object = math.inf       # largest output change in one phase 2, Vref

    def arrays(self, rows):
        values = {}
        for name in ("gain", "vsat", "settling", "slew"):
            value = np.broadcast_to(np.asarray(getattr(self, name), dtype=float), (rows,)).copy()
            if np.any(np.isnan(value)):
                raise LoopError(f"stage {name} is not a number")
            values[name] = value
        if np.any(values["gain"] <= 0) or np.any(values["vsat"] <= 0) or np.any(values["slew"] <= 0):
            raise LoopError("stage gain, vsat and slew must be positive")
        if np.any(values["settling"] < 0) or np.any(values["settling"] >= 1):
            raise LoopError("stage settling must be at least 0 and below 1")
        return values


@dataclass
class Runs:
    """One row per run: its tone, its errors and its first-integrator model."""
    tone: np.ndarray              # coherent tone bin in the record
    amplitude: np.ndarray         # Vref
    branch_error: np.ndarray      # (rows, branches other than u - v into H_L)
    unit_error: np.ndarray        # (rows, DAC units)
    ci_error: np.ndarray          # integrating capacitor of H_L
    first: Stage = field(default_factory=Stage)
    others: Stage = field(default_factory=Stage)
    charge: tuple = (0.0, 0.0)    # k2, k3 of the sampled charge u + k2 u^2 + k3 u^3
    noise: object = 0.0           # input-referred in-band rms, Vref
    dwa: bool = True

    @property
    def rows(self):
        return len(self.tone)

    @classmethod
    def ideal(cls, loop, tones, amplitude, count=1):
        tones = np.repeat(np.asarray(tones, dtype=int), count)
        rows = len(tones)
        return cls(tones, np.full(rows, float(amplitude)),
                   np.zeros((rows, len(loop.input_branches()))), np.zeros((rows, loop.units)),
                   np.zeros(rows))

    @classmethod
    def mismatch(cls, loop, tones, amplitude, count, sigma=None, emax=None, seed=1):
        """count runs per tone; Gaussian errors of sigma per capacitor unit, or uniform within
        plus or minus emax on every coefficient with one error for the whole DAC."""
        if (sigma is None) == (emax is None):
            raise LoopError("give either sigma or emax")
        runs = cls.ideal(loop, tones, amplitude, count)
        rng = np.random.default_rng(seed)
        shape = runs.branch_error.shape
        # the same errors for every tone, so the tones differ only in the signal
        if sigma is not None:
            sigma = _fraction("sigma", sigma)
            branch = rng.normal(0.0, sigma, (count, shape[1]))
            units = rng.normal(0.0, sigma, (count, loop.units))
            # Ci is built of about units/ratio units of the same size
            ci = rng.normal(0.0, sigma / math.sqrt(max(loop.units / loop.cs_over_ci, 1.0)), count)
        else:
            emax = np.asarray(emax, dtype=float)
            if np.any(emax < 0) or np.any(emax >= 1):
                raise LoopError(f"emax must lie in [0, 1), not {emax}")
            spread = np.broadcast_to(emax, (count,))
            branch = rng.uniform(-1.0, 1.0, (count, shape[1])) * spread[:, None]
            units = np.repeat(rng.uniform(-1.0, 1.0, (count, 1)) * spread[:, None], loop.units, axis=1)
            ci = np.zeros(count)
        tile = len(np.atleast_1d(tones))
        runs.branch_error = np.tile(branch, (tile, 1))
        runs.unit_error = np.tile(units, (tile, 1))
        runs.ci_error = np.tile(ci, tile)
        return runs


def _fraction(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0 <= value < 1:
        raise LoopError(f"{name} must be a fraction in [0, 1), not {value!r}")
    return float(value)


def stack(*runs):
    """Runs of several sets as one, rows in the order given."""
    def join(values):
        arrays = [np.broadcast_to(np.asarray(v, dtype=float), (r.rows,)) for v, r in zip(values, runs)]
        return np.concatenate(arrays)
    def join_stage(stages):
        return Stage(**{name: join([getattr(s, name) for s in stages])
                        for name in ("gain", "vsat", "settling", "slew")})
    if len({r.dwa for r in runs}) != 1:
        raise LoopError("stacked runs must agree on DWA")
    return Runs(np.concatenate([r.tone for r in runs]), np.concatenate([r.amplitude for r in runs]),
                np.concatenate([r.branch_error for r in runs]),
                np.concatenate([r.unit_error for r in runs]),
                np.concatenate([r.ci_error for r in runs]),
                join_stage([r.first for r in runs]), join_stage([r.others for r in runs]),
                tuple(join([r.charge[i] for r in runs]) for i in range(2)),
                join([r.noise for r in runs]), runs[0].dwa)


# simulation

@dataclass
class Result:
    codes: np.ndarray            # (record, rows) quantizer level index, int16
    sndr: np.ndarray             # dB per run, nan where the run has no finite output
    overloads: np.ndarray        # samples with the quantizer input beyond its last level by half an LSB
    beyond: np.ndarray           # (rows, order) samples with an integrator beyond the bound
    peaks: np.ndarray            # (rows, order) largest integrator output in the record
    misses: np.ndarray           # samples where the tanh solve did not converge
    bound: float
    quantizer_input: np.ndarray = None   # (record, rows), kept only when asked for

    @property
    def clean(self):
        return ((self.overloads == 0) & (self.beyond.sum(axis=1) == 0) & (self.misses == 0)
                & np.isfinite(self.sndr))

    def require_clean(self, what):
        if np.all(self.clean):
            return
        causes = [(self.overloads > 0, "overload the quantizer"),
                  (self.beyond.sum(axis=1) > 0, f"leave the bound of {self.bound:g}"),
                  (self.misses > 0, "miss the tanh solve"),
                  (~np.isfinite(self.sndr), "have no finite SNDR")]
        found = ", ".join(f"{int(np.sum(rows))} {text}" for rows, text in causes if np.any(rows))
        raise LoopError(f"{what}: {int(np.sum(~self.clean))} of {len(self.sndr)} runs are not clean "
                        f"({found})")


def quantize(y, units):
    """Level index 0 .. units of the quantizer input; beyond the end levels it stays there."""
    code = np.rint(np.asarray(y, dtype=float) * (units / 2) + units / 2)
    np.clip(code, 0, units, out=code)
    return np.nan_to_num(code).astype(np.int64)


def overloaded(y, units):
    """True where the quantizer input lies more than half an LSB past an end level, or is not a number."""
    return ~(np.abs(y) <= 1 + 1 / units)


def _stage(model, ratio):
    """Update of one integrator for every run: static charge balance, then settling and slewing.

    The returned function takes the previous output and the charge of this phase 2 (over the
    integrating capacitor) and gives the new output and the rows whose tanh solve missed."""
    gain, vsat = model["gain"], model["vsat"]
    finite = ~np.isinf(gain)
    linear = np.isinf(vsat)
    none = np.zeros(len(gain), dtype=bool)

    if not finite.any() and linear.all():
        static = None
    elif finite.all() and linear.all():
        # Ki and Temes: the virtual ground carries -v/A in both phases
        keep = (1 + 1 / gain) / (1 + (1 + ratio) / gain)
        scale = 1 / (1 + (1 + ratio) / gain)

        def static(previous, drive):
            return keep * previous + scale * drive, none
    elif not finite.any():
        def static(previous, drive):
            return np.clip(previous + drive, -vsat, vsat), none
    else:
        # v + (1 + ratio) e(v) = previous + e(previous) + drive, with e(v) = (vsat/A) atanh(v/vsat),
        # solved in w = atanh(v/vsat); rows of infinite gain or vsat take their own branch
        tanh_rows = finite & ~linear
        vs = np.where(tanh_rows, vsat, 1.0)
        a = np.where(finite, gain, 1.0)
        k = np.where(tanh_rows, (1 + ratio) * vs / a, 1.0)
        keep = np.where(finite, (1 + 1 / a) / (1 + (1 + ratio) / a), 1.0)
        scale = np.where(finite, 1 / (1 + (1 + ratio) / a), 1.0)
        edge = 1 - 1e-15

        def static(previous, drive):
            w_prev = np.arctanh(np.clip(previous / vs, -edge, edge))
            rhs = previous + k / (1 + ratio) * w_prev + drive
            w = w_prev
            for _ in range(6):
                t = np.tanh(w)
                w = w - (vs * t + k * w - rhs) / (vs * (1 - t * t) + k)
            solved = vs * np.tanh(w)
            missed = tanh_rows & ~(np.abs(solved + k * w - rhs) <= 1e-9 * np.maximum(1.0, np.abs(rhs)))
            plain = np.where(linear, keep * previous + scale * drive,
                             np.clip(previous + drive, -vsat, vsat))
            return np.where(tanh_rows, solved, plain), missed

    settling, slew = model["settling"], model["slew"]
    if not settling.any() and np.isinf(slew).all():
        dynamic = None
    else:
        # Malcovati's model: linear settling of a small step, slewing first for a large one
        rate = -np.log(np.where(settling > 0, settling, 1e-300))      # phase 2 over tau
        knee = slew / rate

        def dynamic(previous, target):
            step = target - previous
            size = np.abs(step)
            slewing = size / slew - 1 / rate                            # part of phase 2 spent slewing
            left = np.sign(step) * np.where(slewing >= 1, size - slew,
                                            knee * np.exp(-rate * (1 - slewing)))
            return target - np.where(size <= knee, step * settling, left)

    def update(previous, drive):
        if static is None:
            target, missed = previous + drive, none
        else:
            target, missed = static(previous, drive)
        if dynamic is not None:
            target = dynamic(previous, target)
        return target, missed

    return update


def simulate(loop, runs, record=RECORD, warmup=WARMUP, seed=7, bound=None, keep_input=False):
    """Run every row for warmup + record samples and measure the record; keep_input keeps the
    quantizer input of the record as well."""
    rows = runs.rows
    if record < 64 or record & (record - 1):
        raise LoopError(f"record must be a power of two of at least 64, not {record}")
    band = int(record / (2 * loop.osr))
    if np.any(runs.tone < 3) or np.any(runs.tone + 1 > band):
        raise LoopError(f"tone bins must lie in 3 .. {band - 1} for a record of {record}")
    if np.any(runs.tone % 2 == 0):
        raise LoopError("tone bins must be odd, so that the tone is coherent and visits every code")
    others = loop.input_branches()
    if runs.branch_error.shape != (rows, len(others)) or runs.unit_error.shape != (rows, loop.units):
        raise LoopError("the runs do not fit this loop")

    first_model = runs.first.arrays(rows)
    other_model = runs.others.arrays(rows)
    k2 = np.broadcast_to(np.asarray(runs.charge[0], dtype=float), (rows,))
    k3 = np.broadcast_to(np.asarray(runs.charge[1], dtype=float), (rows,))
    curved = bool(np.any(k2) or np.any(k3))
    noise_rms = np.broadcast_to(np.asarray(runs.noise, dtype=float), (rows,))
    if np.any(~(noise_rms >= 0)):
        raise LoopError("noise must be a number of at least 0")
    sigma = noise_rms * math.sqrt(loop.osr)
    noisy = bool(np.any(sigma))
    bound = float(np.max(runs.amplitude)) if bound is None else float(bound)

    # coefficients per run
    coefficient = [b.value * (1 + runs.branch_error[:, i]) for i, b in enumerate(others)]
    weights = 1 + runs.unit_error
    unit_sum = weights.sum(axis=1)
    top = loop.units
    width = 2 * top + 1
    ring = np.concatenate([np.zeros((rows, 1)),
                           np.cumsum(np.concatenate([weights, weights], axis=1), axis=1)], axis=1)
    ring = ring.ravel()
    base = np.arange(rows) * width
    ratio_first = loop.cs_over_ci / (1 + runs.ci_error)
    sample_gain = ratio_first * unit_sum / top
    dac_gain = ratio_first * 2 / top

    updates = {}
    inputs = {}
    for k in loop.sequence:
        mine = [(c, b) for c, b in zip(coefficient, others) if b.target == k]
        inputs[k] = [(c, b.source, b.delayed) for c, b in mine]
        if k == loop.first:
            # any other branch into H_L adds its capacitor to the feedback factor
            updates[k] = _stage(first_model, sample_gain + sum(np.abs(c) for c, _ in mine))
        else:
            updates[k] = _stage(other_model, sum(np.abs(c) for c, _ in mine))
    quantizer = [(c, b.source) for c, b in zip(coefficient, others) if b.target == 0]

    x = [np.zeros(rows) for _ in range(loop.order + 1)]
    u_prev = np.zeros(rows)
    noise_prev = np.zeros(rows)
    # no charge from the DAC before the first decision
    selected = unit_sum / 2
    pointer = np.zeros(rows, dtype=np.int64)
    codes = np.zeros((record, rows), dtype=np.int16)
    overloads = np.zeros(rows, dtype=np.int64)
    beyond = np.zeros((rows, loop.order), dtype=np.int64)
    peaks = np.zeros((rows, loop.order))
    misses = np.zeros(rows, dtype=np.int64)
    kept_input = np.zeros((record, rows)) if keep_input else None
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * runs.tone / record
    states = np.empty((BLOCK, loop.order, rows))
    inputs_q = np.empty((BLOCK, rows))
    block_codes = np.empty((BLOCK, rows), dtype=np.int64)

    total_steps = warmup + record
    with np.errstate(over="ignore", invalid="ignore"):
        for start in range(0, total_steps, BLOCK):
            steps = min(BLOCK, total_steps - start)
            n = np.arange(start - warmup, start - warmup + steps)[:, None]
            u_block = runs.amplitude * np.sin(phase * n)
            noise_block = rng.standard_normal((steps, rows)) * sigma if noisy else None
            for i in range(steps):
                u = u_block[i]
                previous = list(x)
                for k in loop.sequence:
                    if k == loop.first:
                        sampled = u_prev
                        if curved:
                            sampled = sampled + k2 * sampled ** 2 + k3 * sampled ** 3
                        if noisy:
                            sampled = sampled + noise_prev
                        # the DAC gives (2 selected - unit sum)/units, and the units carry sample_gain
                        drive = sample_gain * sampled - (dac_gain * selected - sample_gain)
                    else:
                        drive = 0.0
                    for c, source, delayed in inputs[k]:
                        drive = drive + c * (previous[source] if delayed else x[source])
                    x[k], missed = updates[k](previous[k], drive)
                    if missed.any():
                        misses += missed
                    states[i, k - 1] = x[k]

                y = 0.0
                for c, source in quantizer:
                    y = y + c * (u if source == "u" else x[source])
                inputs_q[i] = y
                code = quantize(y, top)
                block_codes[i] = code

                # DWA starts each code where the last one ended; without it every code starts at unit 0
                if runs.dwa:
                    selected = ring.take(base + pointer + code) - ring.take(base + pointer)
                    pointer = pointer + code
                    pointer %= top
                else:
                    selected = ring.take(base + code)
                u_prev = u
                if noisy:
                    noise_prev = noise_block[i]

            # bookkeeping of the block
            size = np.abs(states[:steps])
            beyond += np.sum(~(size <= bound), axis=0).T
            first_kept = max(0, warmup - start)
            if first_kept < steps:
                kept = slice(first_kept, steps)
                where = slice(start + first_kept - warmup, start + steps - warmup)
                codes[where] = block_codes[kept]
                if keep_input:
                    kept_input[where] = inputs_q[kept]
                overloads += np.sum(overloaded(inputs_q[kept], top), axis=0)
                block_peak = np.max(np.where(np.isnan(size[kept]), np.inf, size[kept]), axis=0).T
                np.maximum(peaks, block_peak, out=peaks)
    levels = (2 * codes.astype(float) - top) / top
    sndr = sndr_db(levels.T, runs.tone, loop.osr)
    sndr[~np.all(np.isfinite(peaks), axis=1)] = np.nan
    return Result(codes, sndr, overloads, beyond, peaks, misses, bound, kept_input)


# spectrum

def hann(length):
    """Periodic Hann window: a coherent tone falls in exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def spectrum(signal):
    """Power per bin of the Hann-windowed record, rows of signal, bins 0 .. N/2."""
    signal = np.atleast_2d(np.asarray(signal, dtype=float))
    return np.abs(np.fft.rfft(signal * hann(signal.shape[1]), axis=1)) ** 2


def sndr_db(signal, tone, osr):
    """In-band SNDR of each row. The tone takes its bin and one each side, the band runs
    from bin 2 (DC leaks into bins 0 and 1) to N/(2 OSR)."""
    signal = np.atleast_2d(np.asarray(signal, dtype=float))
    if signal.shape[1] < 64:
        raise LoopError("the record is too short for an SNDR")
    if not np.all(np.isfinite(signal)):
        raise LoopError("the record holds a value that is not finite")
    tone = np.broadcast_to(np.asarray(tone, dtype=int), (signal.shape[0],))
    band = int(signal.shape[1] / (2 * osr))
    if np.any(tone < 3) or np.any(tone + 1 > band):
        raise LoopError(f"tone bins must lie in 3 .. {band - 1}")
    result = np.empty(signal.shape[0])
    for start in range(0, signal.shape[0], 64):
        power = spectrum(signal[start:start + 64])[:, :band + 1]
        for row, bins in enumerate(power):
            k = tone[start + row]
            carrier = bins[k - 1:k + 2].sum()
            # sum the noise bins themselves, because the total less the carrier rounds away
            # anything below about 150 dB
            noise = bins[2:k - 1].sum() + bins[k + 2:].sum()
            result[start + row] = 10 * math.log10(carrier / noise) if noise > 0 else math.inf
    return result


def tone_bin(frequency, fs, record=RECORD):
    """The odd bin nearest frequency, so that the tone is coherent in the record."""
    ntf.check_positive("frequency", frequency)
    ntf.check_positive("fs", fs)
    exact = frequency / fs * record
    below = 2 * math.floor((exact - 1) / 2) + 1
    return int(below if exact - below <= below + 2 - exact else below + 2)


def hand_sndr_db(order, delta, osr, bits, amplitude):
    """Sine power over white quantization noise of LSB^2/12 shaped by the NTF, in band."""
    lsb = 2 / (2 ** bits - 1)
    noise = lsb ** 2 / 12 * 2 * ntf.inband_noise(order, delta, osr)
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def worst(values, clean=None):
    """(row, value) of the least SNDR; a run that is not clean counts as worst of all."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise LoopError("no runs to pick from")
    clean = np.ones(values.shape, dtype=bool) if clean is None else np.asarray(clean, dtype=bool)
    if clean.shape != values.shape:
        raise LoopError("clean flags do not match the values")
    bad = ~clean | np.isnan(values)
    if np.any(bad):
        row = int(np.flatnonzero(bad)[0])
        return row, math.nan
    row = int(np.argmin(values))
    return row, float(values[row])


# kit MIM matching

LIBRARY = Path("sky130A/libs.tech/combined")
_PARAM = re.compile(r"^\+?\s*(?:\.param\s+)?(\w+)\s*=\s*(.+?)\s*(?:;.*)?$")


def _kit_root(pdk_root=None):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY


def _kit_value(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        match = _PARAM.match(line.strip())
        if match and match.group(1) == name:
            return match.group(2)
    raise LoopError(f"{path} has no parameter {name}")


def _corner_value(text, corner_factor, path, name):
    match = re.fullmatch(r"\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}.*", text)
    if not match:
        raise LoopError(f"{path}: {name} = {text} is not of the form {{a+corner_factor*b}}")
    return float(match.group(1)) + corner_factor * float(match.group(2))


@lru_cache(maxsize=8)
def mim_kit(corner="nom", pdk_root=None):
    """(capacitance per um2 in F, width offset in um, matching coefficient in um) of cap_mim_m3_1."""
    root = _kit_root(pdk_root)
    if corner not in ("nom", "low", "high"):
        raise LoopError(f"capacitor corner must be nom, low or high, not {corner!r}")
    corner_factor = float(_kit_value(root / "sky130.lib.spice", "corner_factor"))
    parameters = root / "continuous" / f"parameters_cap_{corner}.spice"
    density = _corner_value(_kit_value(parameters, "sw_cap_mim_ca"), corner_factor, parameters,
                            "sw_cap_mim_ca")
    offset = _corner_value(_kit_value(parameters, "sw_cap_mim_dw"), corner_factor, parameters,
                           "sw_cap_mim_dw") * 1e6
    path = root / "continuous" / "models_global.spice"
    text = _kit_value(path, "sw_mm_cmim")
    try:
        matching = float(text)
    except ValueError:
        raise LoopError(f"{path}: sw_mm_cmim = {text} is not a number") from None
    if density <= 0 or matching <= 0:
        raise LoopError(f"{parameters}: the MIM density and matching must be positive")
    return density, offset, matching


def mim_sigma(width_um, pdk_root=None):
    """Relative standard deviation of one square MIM unit of this drawn width, as the kit's
    model draws it: sw_mm_cmim over the square root of the area with the width offset."""
    ntf.check_positive("width", width_um)
    _, offset, matching = mim_kit("nom", pdk_root)
    return matching / (width_um + offset)


def mim_capacitance(width_um, corner="nom", pdk_root=None):
    """Capacitance in F of one square MIM unit of this drawn width."""
    ntf.check_positive("width", width_um)
    density, offset, _ = mim_kit(corner, pdk_root)
    return density * (width_um + offset) ** 2


def mim_width(capacitance, corner="nom", pdk_root=None):
    """Drawn width of a square MIM unit of this capacitance."""
    ntf.check_positive("capacitance", capacitance)
    density, offset, _ = mim_kit(corner, pdk_root)
    width = math.sqrt(capacitance / density) - offset
    if width <= 0:
        raise LoopError(f"{capacitance} F is below the least MIM unit")
    return width

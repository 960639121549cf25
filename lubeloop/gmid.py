"""gm/ID tables of the three devices at every corner and temperature, swept in ngspice, and lookups."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tables"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
COMMAND = "python3 -m lubeloop.gmid"
BOLTZMANN = 1.380649e-23


class TableRangeError(ValueError):
    pass


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    sign: int          # +1 for NMOS, -1 for PMOS
    lengths: tuple


DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", 1, (0.35, 0.5, 0.7, 1.0, 1.5, 2.5)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", -1, (0.35, 0.5, 0.7, 1.0, 1.5, 2.5)),
    # standard threshold, for the logic gates only
    "nfet_01v8": Device("nfet_01v8", 1, (0.15, 0.25, 0.35, 0.5)),
    "pfet_01v8": Device("pfet_01v8", -1, (0.15, 0.25, 0.35, 0.5)),
    # the kit bins the native device from 0.5 to 0.908 um only
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", 1, (0.5, 0.6, 0.75, 0.9)),
}
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.45, 0.6, 0.9, 1.2)
VSB = (0.0, 0.45)
VGS_STEP = 0.025
VGS_MAX = 1.2
WIDTH = 5.0
FINGER_DIFFUSION = 0.29          # um of source or drain beside one finger
NOISE_LOW, NOISE_HIGH = 1e3, 1e9

# native switch at the node levels of the integrator
NODES = tuple(round(0.3 + 0.05 * i, 2) for i in range(13))
OFF_VDS = (0.01, 0.15, 0.3, 0.6)
SWITCH_GATE = 1.2

# per um of width; capacitances in fF/um, so that float16 holds them
WIDE = ("id", "gm", "gds", "gmb", "flicker")
NARROW = ("cgg", "cgs", "cgd", "cdd", "css", "vth", "vdsat", "gamma")
FIELDS = WIDE + NARROW
OP_FIELDS = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cgs": "cgs",
             "cgd": "cgd", "cdd": "cdd", "css": "css", "vth": "vth", "vdsat": "vdsat",
             "capbd": "capbd", "capbs": "capbs"}
AXES = ("corners", "temps", "lengths", "vsb", "vds", "vgs")


def table_path(device, folder=FOLDER):
    return Path(folder) / f"gmid_{device}.npz"


def kit_library(pdk_root=None):
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY
    if not path.exists():
        raise FileNotFoundError(f"no model library at {path}")
    return path


# sweep decks

def _instances(device, only=None):
    """(label, l, vds, vsb) of every device instance in one deck, or of the (L, VSB, VDS) indices
    in only."""
    spec = DEVICES[device]
    return [(f"{i}_{k}_{j}", l, vds, vsb)
            for i, l in enumerate(spec.lengths)
            for k, vsb in enumerate(VSB)
            for j, vds in enumerate(VDS)
            if only is None or (i, k, j) in only]


def _finger(width):
    area = FINGER_DIFFUSION * width
    perimeter = 2 * (width + FINGER_DIFFUSION)
    return f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"


def _groups(items, size):
    return [items[i:i + size] for i in range(0, len(items), size)]


def deck(device, corner, temp, library, only=None):
    """Deck that writes the DC sweep to sweep.dat and prints one noise line per bias point."""
    spec = DEVICES[device]
    sign = spec.sign
    rows = ["vg g 0 dc 0 ac 1"]
    probes, lets, names = [], [], []
    for label, l, vds, vsb in _instances(device, only):
        # the drain current runs through a 0 V sense source into a 1 V/A transresistance
        rows += [f"vd{label} dd{label} 0 {sign * vds}",
                 f"vs{label} dd{label} d{label} 0",
                 f"h{label} o{label} 0 vs{label} 1",
                 f"vb{label} b{label} 0 {-sign * vsb}",
                 f"xm{label} d{label} g 0 b{label} sky130_fd_pr__{device} w={WIDTH} l={l} {_finger(WIDTH)}"]
        inner = f"@m.xm{label}.msky130_fd_pr__{device}"
        for field, key in OP_FIELDS.items():
            probes.append(f"{inner}[{key}]")
            lets.append(f"let r_{field}_{label} = {inner}[{key}]")
            names.append(f"r_{field}_{label}")
    steps = int(round(VGS_MAX / VGS_STEP))
    values = " ".join(f"{sign * VGS_STEP * i:.4f}" for i in range(steps + 1))
    outputs = " ".join(f"o{label}" for label, *_ in _instances(device, only))
    lines = [
        f"* gm/ID sweep {device} {corner} {temp} C",
        f".lib {library} {corner}",
        f".temp {temp}",
        *rows,
        ".control",
        "set num_threads=1",
        # one save line per instance, because ngspice cuts a long command line short
        *[f"save {' '.join(group)}" for group in _groups(probes, len(OP_FIELDS))],
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        *lets,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.dat " + " ".join(names),
        # the saves above would also keep the noise analysis from writing its spectrum
        "destroy all",
        "delete all",
        f"foreach vgs {values}",
        "  alter vg dc = $vgs",
        f"  foreach out {outputs}",
        f"    noise v($out) vg dec 1 {NOISE_LOW:g} {NOISE_HIGH:g}",
        "    let low = noise1.onoise_spectrum[0]",
        f"    let high = noise1.onoise_spectrum[{round(math.log10(NOISE_HIGH / NOISE_LOW))}]",
        # $& is expanded when the loop is read, so the values go out through print
        '    echo "noise $vgs $out"',
        "    print low high",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names, steps + 1


def switch_deck(corner, temp, library):
    """Native device as a switch: on resistance and off current over the node levels."""
    rows = []
    names = []
    for i, node in enumerate(NODES):
        rows += [f"vn{i} s{i} 0 {node}", f"vo{i} d{i} 0 {node + 0.01:.4f}",
                 f"xon{i} d{i} gon s{i} 0 sky130_fd_pr__nfet_03v3_nvt w={WIDTH} l=0.5 {_finger(WIDTH)}"]
        names.append(f"on_{i}")
        for j, vds in enumerate(OFF_VDS):
            rows += [f"vf{i}_{j} f{i}_{j} 0 {node + vds:.4f}",
                     f"xoff{i}_{j} f{i}_{j} 0 s{i} 0 sky130_fd_pr__nfet_03v3_nvt w={WIDTH} l=0.5 {_finger(WIDTH)}"]
            names.append(f"off_{i}_{j}")
    lets = [f"let on_{i} = -i(vo{i})" for i in range(len(NODES))]
    lets += [f"let off_{i}_{j} = -i(vf{i}_{j})" for i in range(len(NODES)) for j in range(len(OFF_VDS))]
    lines = [f"* native switch {corner} {temp} C", f".lib {library} {corner}", f".temp {temp}",
             f"vgon gon 0 {SWITCH_GATE}", *rows, ".control", "set num_threads=1", "op", *lets,
             "set wr_singlescale", "set wr_vecnames", "wrdata switch.dat " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _ngspice(folder, name, text):
    (folder / name).write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TableError(f"ngspice failed on {folder / name}, see its .log")
    return run.stdout


def _read_columns(path, names, rows):
    try:
        header = path.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if header[-len(names):] != names or data.shape[0] != rows:
        raise TableError(f"{path} does not hold the expected columns and rows")
    return data


def _run_point(device, corner, temp, library, workdir, only=None):
    spec = DEVICES[device]
    folder = Path(workdir) / f"{device}_{corner}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    text, names, count = deck(device, corner, temp, library, only)
    stdout = _ngspice(folder, "sweep.sp", text)
    data = _read_columns(folder / "sweep.dat", names, count)

    instances = _instances(device, only)
    labels = {label: n for n, (label, *_) in enumerate(instances)}
    shape = (len(spec.lengths), len(VSB), len(VDS), count)
    raw = {field: np.full(shape, np.nan) for field in OP_FIELDS}
    for column, name in enumerate(names, start=1):
        _, field, i, k, j = name.split("_")
        raw[field][int(i), int(k), int(j)] = data[:, column]

    noise_low = np.full(shape, np.nan)
    noise_high = np.full(shape, np.nan)
    vgs_axis = np.abs(data[:, 0])
    pattern = re.compile(r"^noise\s+(\S+)\s+o(\d+)_(\d+)_(\d+)\s*$")
    value = re.compile(r"^(low|high)\s*=\s*(\S+)\s*$")
    seen = 0
    lines = stdout.splitlines()
    for n, line in enumerate(lines):
        match = pattern.match(line.strip())
        if not match:
            continue
        vgs, i, k, j = match.groups()
        step = int(round(abs(float(vgs)) / VGS_STEP))
        found = {}
        for following in lines[n + 1:n + 3]:
            pair = value.match(following.strip())
            if pair:
                found[pair.group(1)] = float(pair.group(2))
        if set(found) != {"low", "high"}:
            raise TableError(f"{device} {corner} {temp} C: no noise values after {line.strip()!r}")
        noise_low[int(i), int(k), int(j), step] = found["low"] ** 2
        noise_high[int(i), int(k), int(j), step] = found["high"] ** 2
        seen += 1
    if seen != len(labels) * count:
        raise TableError(f"{device} {corner} {temp} C: {seen} noise points of {len(labels) * count}")

    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    gm = np.abs(raw["gm"])
    values = {
        "id": np.abs(raw["id"]) / WIDTH,
        "gm": gm / WIDTH,
        "gds": np.abs(raw["gds"]) / WIDTH,
        "gmb": np.abs(raw["gmb"]) / WIDTH,
        "cgg": np.abs(raw["cgg"]) / WIDTH * 1e15,
        "cgs": np.abs(raw["cgs"]) / WIDTH * 1e15,
        "cgd": np.abs(raw["cgd"]) / WIDTH * 1e15,
        # the junctions of the drawn finger are in capbd and capbs
        "cdd": (np.abs(raw["cdd"]) + np.abs(raw["capbd"])) / WIDTH * 1e15,
        "css": (np.abs(raw["css"]) + np.abs(raw["capbs"])) / WIDTH * 1e15,
        "vth": np.abs(raw["vth"]) * np.sign(spec.sign * raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
        # a device that is off has no meaningful gamma, and it would overflow float16
        "gamma": np.where(np.abs(raw["id"]) / WIDTH > 1e-10,
                          noise_high / (kt4 * np.where(gm > 0, gm, np.inf)), np.nan),
        "flicker": np.clip(noise_low - noise_high, 0, None) / WIDTH,
    }
    return vgs_axis, values


def _run_switch(corner, temp, library, workdir):
    folder = Path(workdir) / f"switch_{corner}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    text, names = switch_deck(corner, temp, library)
    _ngspice(folder, "switch.sp", text)
    data = _read_columns(folder / "switch.dat", names, 1)[0, -len(names):]
    column = dict(zip(names, data))
    on = np.array([column[f"on_{i}"] for i in range(len(NODES))])
    off = np.array([[column[f"off_{i}_{j}"] for j in range(len(OFF_VDS))] for i in range(len(NODES))])
    # resistance times width, and current per um
    return 0.01 / on * WIDTH, off / WIDTH


def sweep_slice(device, corner, temp, only, pdk_root=None, workdir=None):
    """The fields of a few (L, VSB, VDS) curves of one device at one point, NaN elsewhere."""
    library = kit_library(pdk_root)
    with tempfile.TemporaryDirectory(prefix="gmid_", dir=workdir) as folder:
        return _run_point(device, corner, temp, library, folder, set(only))


def sweep(devices=tuple(DEVICES), corners=CORNERS, temps=TEMPS, workers=2, pdk_root=None,
          workdir=None, log=None):
    """Tables of the devices, {device: {field or axis: array}}."""
    library = kit_library(pdk_root)
    jobs = [(d, c, t) for d in devices for c in corners for t in temps]
    native = "nfet_03v3_nvt" in devices
    switch_jobs = [(c, t) for c in corners for t in temps] if native else []
    with tempfile.TemporaryDirectory(prefix="gmid_", dir=workdir) as folder:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            sweeps = [pool.submit(_run_point, *job, library, folder) for job in jobs]
            switches = [pool.submit(_run_switch, *job, library, folder) for job in switch_jobs]
            results = []
            for job, future in zip(jobs, sweeps):
                results.append(future.result())
                if log:
                    log(f"swept {' '.join(map(str, job))}")
            switch_results = [future.result() for future in switches]

    tables = {}
    for device in devices:
        spec = DEVICES[device]
        mine = [(job, result) for job, result in zip(jobs, results) if job[0] == device]
        vgs = mine[0][1][0]
        shape = (len(corners), len(temps), len(spec.lengths), len(VSB), len(VDS), len(vgs))
        table = {field: np.empty(shape) for field in FIELDS}
        for (_, corner, temp), (_, values) in mine:
            index = (corners.index(corner), temps.index(temp))
            for field in FIELDS:
                table[field][index] = values[field]
        table.update(device=np.array(device), corners=np.array(corners), temps=np.array(temps, float),
                     lengths=np.array(spec.lengths), vsb=np.array(VSB), vds=np.array(VDS), vgs=vgs,
                     width=np.array(WIDTH))
        if device == "nfet_03v3_nvt":
            ron = np.empty((len(corners), len(temps), len(NODES)))
            ioff = np.empty((len(corners), len(temps), len(NODES), len(OFF_VDS)))
            for (corner, temp), (on, off) in zip(switch_jobs, switch_results):
                index = (corners.index(corner), temps.index(temp))
                ron[index] = on
                ioff[index] = off
            table.update(ron_w=ron, ioff=ioff, nodes=np.array(NODES), off_vds=np.array(OFF_VDS))
        tables[device] = table
    return tables


def write(tables, folder=FOLDER):
    """One compressed file per device; wide-range values in float32, the rest in float16."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for device, table in tables.items():
        packed = {}
        for key, value in table.items():
            value = np.asarray(value)
            if key in NARROW:
                value = value.astype(np.float16)
            elif key in WIDE or key in ("ron_w", "ioff"):
                value = value.astype(np.float32)
            packed[key] = value
        packed["made_by"] = np.array(f"generated by {COMMAND}; remake with make gmid-table")
        path = table_path(device, folder)
        np.savez_compressed(path, **packed)
        paths.append(path)
    return paths


# lookup

class Table:
    """The tables of all three devices, read from the folder."""

    def __init__(self, folder=FOLDER, devices=tuple(DEVICES)):
        self.data = {}
        for device in devices:
            path = table_path(device, folder)
            if not path.exists():
                raise TableError(f"no gm/ID table at {path}; make gmid-table sweeps it")
            try:
                with np.load(path) as data:
                    table = {key: data[key] for key in data.files}
            except (OSError, ValueError, zipfile.BadZipFile) as error:
                raise TableError(f"cannot read {path}: {error}") from None
            missing = [key for key in FIELDS + AXES if key not in table]
            if missing:
                raise TableError(f"{path} lacks {', '.join(missing)}")
            shape = tuple(len(table[axis]) for axis in AXES)
            wrong = [field for field in FIELDS if table[field].shape != shape]
            if wrong:
                raise TableError(f"{path}: {', '.join(wrong)} do not match the axes {shape}")
            for field in FIELDS:
                table[field] = table[field].astype(float)
            for axis in AXES[1:]:
                table[axis] = np.round(table[axis].astype(float), 6)
            self.data[device] = table

    @property
    def devices(self):
        return list(self.data)

    def _table(self, device, corner, temp):
        if device not in self.data:
            raise TableRangeError(f"device {device!r} is not in the tables ({', '.join(self.data)})")
        table = self.data[device]
        corners = [str(c) for c in table["corners"]]
        temps = [float(t) for t in table["temps"]]
        if corner not in corners:
            raise TableRangeError(f"{device}: corner {corner!r} is not in the table ({', '.join(corners)})")
        if float(temp) not in temps:
            raise TableRangeError(f"{device} {corner}: temperature {temp} C is not in the table {temps}")
        return table, (corners.index(corner), temps.index(float(temp)))

    @staticmethod
    def _bracket(axis, value, name, where, log=False):
        axis = np.asarray(axis, dtype=float)
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableRangeError(f"{where}: {name} = {value:g} is outside the table "
                                  f"({axis[0]:g} to {axis[-1]:g})")
        if len(axis) == 1:
            return [(0, 1.0)]
        k = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
        lo, hi = axis[k], axis[k + 1]
        if log:
            weight = (math.log(value) - math.log(lo)) / (math.log(hi) - math.log(lo))
        else:
            weight = (value - lo) / (hi - lo)
        weight = float(np.clip(weight, 0.0, 1.0))
        return [(k, 1 - weight), (k + 1, weight)]

    @staticmethod
    def _curve(table, index):
        """The above-peak part of one gm/ID curve, where gm/ID falls as VGS rises."""
        curve = {f: table[f][index] for f in FIELDS}
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(curve["id"] > 0, curve["gm"] / curve["id"], 0.0)
        start = int(np.argmax(ratio))
        stop = start + 1
        while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
            stop += 1
        part = slice(start, stop)
        return ratio[part], {f: curve[f][part] for f in FIELDS}, table["vgs"][part]

    def _at(self, table, index, key, value, where):
        ratio, curve, vgs = self._curve(table, index)
        if key == "vgs":
            axis, order = vgs, slice(None)
        elif key == "gm_id":
            axis, order = ratio, slice(None, None, -1)
        else:
            axis, order = curve["id"], slice(None)
        axis = axis[order]
        name = {"gm_id": "gm/ID", "id_w": "ID/W", "vgs": "VGS"}[key]
        if len(axis) < 2 or not axis[0] <= value <= axis[-1]:
            low, high = (axis[0], axis[-1]) if len(axis) else (math.nan, math.nan)
            raise TableRangeError(f"{where}: {name} = {value:g} is outside the table ({low:g} to {high:g})")
        out = {f: float(np.interp(value, axis, curve[f][order])) for f in FIELDS}
        out["vgs"] = float(np.interp(value, axis, vgs[order]))
        return out

    def lookup(self, device, corner, temp, l, gm_id=None, id_w=None, vgs=None, vds=0.4, vsb=0.0):
        """Every field at one gm/ID, ID/W or VGS, per um of width, capacitances in F/um.

        Raises TableRangeError, naming the device, point and axis, for anything outside the
        table. Between swept lengths the values are interpolated in log L, and between VDS
        and VSB slices linearly (gds geometrically), at equal gm/ID (or ID/W, or VGS)."""
        given = [(k, v) for k, v in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs)) if v is not None]
        if len(given) != 1:
            raise ValueError("give exactly one of gm_id, id_w and vgs")
        key, value = given[0]
        table, point = self._table(device, corner, temp)
        where = f"{device} at {corner} {temp:g} C, L = {l:g} um"
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or (key != "vgs" and value <= 0):
            raise TableRangeError(f"{where}: {key} = {value} is not a positive number")
        lengths = self._bracket(table["lengths"], l, "L", f"{device} at {corner} {temp:g} C", log=True)
        slices = self._bracket(table["vds"], vds, "VDS", where)
        bodies = self._bracket(table["vsb"], vsb, "VSB", where)
        parts = []
        for k, wl in lengths:
            for b, wb in bodies:
                for j, wv in slices:
                    weight = wl * wb * wv
                    if weight > 0:
                        parts.append((weight, self._at(table, point + (k, b, j), key, value, where)))
        if not parts:
            parts = [(1.0, self._at(table, point + (lengths[0][0], bodies[0][0], slices[0][0]),
                                    key, value, where))]
        total = sum(w for w, _ in parts)
        out = {f: sum(w * p[f] for w, p in parts) / total for f in parts[0][1]}
        # gds falls steeply with VDS near the knee, where a straight line between slices reads high
        if all(p["gds"] > 0 for _, p in parts):
            out["gds"] = math.exp(sum(w * math.log(p["gds"]) for w, p in parts) / total)
        for field in ("cgg", "cgs", "cgd", "cdd", "css"):
            out[field] *= 1e-15
        out["gm_id"] = out["gm"] / out["id"]
        out["id_w"] = out["id"]
        out["gm_gds"] = out["gm"] / out["gds"]
        out["ft"] = out["gm"] / (2 * math.pi * out["cgg"])
        return out

    def switch(self, corner, temp, node):
        """(on resistance x width in Ohm um, off current per um at each OFF_VDS) of the native device."""
        table, point = self._table("nfet_03v3_nvt", corner, temp)
        if "ron_w" not in table:
            raise TableError("the native table has no switch data")
        nodes = table["nodes"]
        parts = self._bracket(nodes, node, "node level", f"nfet_03v3_nvt at {corner} {temp:g} C")
        ron = sum(w * float(table["ron_w"][point + (k,)]) for k, w in parts)
        ioff = sum(w * table["ioff"][point + (k,)].astype(float) for k, w in parts)
        return ron, ioff


def lookup(device, corner, temp, l, gm_id=None, id_w=None, vds=0.4, vsb=0.0, table=None):
    return (table or Table()).lookup(device, corner, temp, l, gm_id=gm_id, id_w=id_w, vds=vds, vsb=vsb)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="sweep the gm/ID tables in ngspice")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--device", action="append", choices=tuple(DEVICES))
    args = parser.parse_args(argv)
    started = time.perf_counter()
    tables = sweep(devices=tuple(args.device or DEVICES), workers=args.workers,
                   log=lambda line: print(line, file=sys.stderr))
    paths = write(tables, args.folder)
    seconds = time.perf_counter() - started
    size = sum(path.stat().st_size for path in paths)
    for path in paths:
        print(f"wrote {path} ({path.stat().st_size / 1e6:.2f} MB)")
    print(f"{size / 1e6:.2f} MB in all, swept in {seconds:.0f} s with {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())

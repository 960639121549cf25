"""Short gm/ID tables of the low-threshold devices, swept in ngspice, and lookups in them."""

import argparse
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0)
VDS = (0.2, 0.4)
VGS_STEP = 0.01
VGS_MAX = 1.2
WIDTH = 5.0
FIELDS = ("id", "gm", "gds", "cgg", "cdd", "css", "vth", "vdsat")

TABLE = Path(__file__).resolve().parent.parent / "tables" / "gmid_short.npz"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class TableRangeError(ValueError):
    pass


# sweep

def _instances(device):
    sign = 1 if device.startswith("nfet") else -1
    rows = []
    for i, l in enumerate(LENGTHS):
        for j, vds in enumerate(VDS):
            name = f"xm_{i}_{j}"
            # Drain and source areas of one 5 um finger, so the junction part
            # of cdd and css is in the table.
            rows.append(f"{name} d{j} g 0 0 sky130_fd_pr__{device} w={WIDTH} l={l} "
                        f"ad={0.29 * WIDTH:.4f} as={0.29 * WIDTH:.4f} "
                        f"pd={2 * (WIDTH + 0.29):.4f} ps={2 * (WIDTH + 0.29):.4f}")
    sources = [f"vd{j} d{j} 0 {sign * vds}" for j, vds in enumerate(VDS)]
    return sign, rows, sources


def deck(device, corner, temp, pdk_root):
    sign, rows, sources = _instances(device)
    probes = []
    lets = []
    for i in range(len(LENGTHS)):
        for j in range(len(VDS)):
            inner = f"@m.xm_{i}_{j}.msky130_fd_pr__{device}"
            for field in FIELDS:
                key = field
                probes.append(f"{inner}[{key}]")
                if field == "cdd":
                    probes.append(f"{inner}[capbd]")
                    lets.append(f"let r_{field}_{i}_{j} = {inner}[cdd] + {inner}[capbd]")
                elif field == "css":
                    probes.append(f"{inner}[capbs]")
                    lets.append(f"let r_{field}_{i}_{j} = {inner}[css] + {inner}[capbs]")
                else:
                    lets.append(f"let r_{field}_{i}_{j} = {inner}[{key}]")
    names = [f"r_{f}_{i}_{j}" for i in range(len(LENGTHS)) for j in range(len(VDS)) for f in FIELDS]
    steps = int(round(VGS_MAX / VGS_STEP))
    lines = [
        f"* gm/ID sweep {device} {corner} {temp} C",
        f".lib {pdk_root}/{LIBRARY} {corner}",
        f".temp {temp}",
        "vg g 0 0",
        *sources,
        *rows,
        ".control",
        "set num_threads=1",
        "save " + " ".join(sorted(set(probes))),
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        *lets,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.dat " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names, steps + 1


def _run_point(device, corner, temp, pdk_root, workdir):
    folder = Path(workdir) / f"{device}_{corner}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    text, names, count = deck(device, corner, temp, pdk_root)
    (folder / "sweep.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=600)
    (folder / "sweep.log").write_text(run.stdout + run.stderr)
    data_file = folder / "sweep.dat"
    if run.returncode != 0 or not data_file.exists():
        raise RuntimeError(f"ngspice failed for {device} {corner} {temp} C, see {folder}/sweep.log")
    header = data_file.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    if data.shape != (count, len(names) + 1) or header[1:] != names:
        raise RuntimeError(f"unexpected sweep output for {device} {corner} {temp} C")
    vgs = np.abs(data[:, 0])
    values = {f: np.empty((len(LENGTHS), len(VDS), count)) for f in FIELDS}
    for column, name in enumerate(names, start=1):
        _, field, i, j = name.split("_")
        values[field][int(i), int(j)] = data[:, column]
    return vgs, values


def sweep(devices=DEVICES, corners=CORNERS, temps=TEMPS, workers=2, pdk_root=None, workdir=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(pdk_root, LIBRARY).exists():
        raise FileNotFoundError(f"no model library at {pdk_root}/{LIBRARY}")
    jobs = [(d, c, t) for d in devices for c in corners for t in temps]
    with tempfile.TemporaryDirectory(prefix="gmid_", dir=workdir) as folder:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda job: _run_point(*job, pdk_root, folder), jobs))

    vgs = results[0][0]
    shape = (len(devices), len(corners), len(temps), len(LENGTHS), len(VDS), len(vgs))
    table = {f: np.empty(shape) for f in FIELDS}
    for (device, corner, temp), (_, values) in zip(jobs, results):
        index = (devices.index(device), corners.index(corner), temps.index(temp))
        for field in FIELDS:
            data = values[field]
            # magnitudes per um of width, PMOS included
            if field in ("id", "gm", "gds", "cgg", "cdd", "css"):
                data = np.abs(data) / WIDTH
            elif field in ("vth", "vdsat"):
                data = np.abs(data)
            table[field][index] = data
    table.update(devices=np.array(devices), corners=np.array(corners), temps=np.array(temps, float),
                 lengths=np.array(LENGTHS), vds=np.array(VDS), vgs=vgs, width=np.array(WIDTH))
    return table


def write(table, path=TABLE):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **table)


# lookup

class Table:
    def __init__(self, path=TABLE):
        path = Path(path)
        if not path.exists():
            raise FileNotFoundError(f"no gm/ID table at {path}")
        with np.load(path) as data:
            self.data = {k: data[k] for k in data.files}
        missing = [f for f in FIELDS + ("devices", "corners", "temps", "lengths", "vds", "vgs")
                   if f not in self.data]
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        self.devices = [str(x) for x in self.data["devices"]]
        self.corners = [str(x) for x in self.data["corners"]]
        self.temps = [float(x) for x in self.data["temps"]]
        self.lengths = self.data["lengths"]
        self.vds_axis = self.data["vds"]
        self.vgs = self.data["vgs"]

    def _slice(self, device, corner, temp, vds):
        for what, value, axis in (("device", device, self.devices), ("corner", corner, self.corners)):
            if value not in axis:
                raise TableRangeError(f"{what} {value!r} is not in the table ({', '.join(axis)})")
        if float(temp) not in self.temps:
            raise TableRangeError(f"temperature {temp} C is not in the table {self.temps}")
        if not self.vds_axis[0] - 1e-9 <= vds <= self.vds_axis[-1] + 1e-9:
            raise TableRangeError(f"VDS {vds} V is outside the table "
                                  f"({self.vds_axis[0]} to {self.vds_axis[-1]} V)")
        j = int(np.clip(np.searchsorted(self.vds_axis, vds) - 1, 0, len(self.vds_axis) - 2))
        weight = float(np.clip((vds - self.vds_axis[j]) / (self.vds_axis[j + 1] - self.vds_axis[j]), 0, 1))
        return (self.devices.index(device), self.corners.index(corner),
                self.temps.index(float(temp))), j, weight

    def _bracket(self, l):
        if not self.lengths[0] - 1e-9 <= l <= self.lengths[-1] + 1e-9:
            raise TableRangeError(f"L = {l} um is outside the table "
                                  f"({self.lengths[0]} to {self.lengths[-1]} um)")
        k = int(np.clip(np.searchsorted(self.lengths, l) - 1, 0, len(self.lengths) - 2))
        lo, hi = self.lengths[k], self.lengths[k + 1]
        weight = float(np.clip((np.log(l) - np.log(lo)) / (np.log(hi) - np.log(lo)), 0.0, 1.0))
        return k, weight

    def _curve(self, index, k, j):
        """The above-peak part of one gm/ID curve, where gm/ID falls as VGS rises."""
        curve = {f: self.data[f][index + (k, j)] for f in FIELDS}
        ratio = curve["gm"] / curve["id"]
        start = int(np.argmax(ratio))
        stop = start + 1
        while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
            stop += 1
        part = slice(start, stop)
        return ratio[part], {f: curve[f][part] for f in FIELDS}, self.vgs[part]

    def _point_at(self, index, k, j, key, value, what):
        ratio, curve, vgs = self._curve(index, k, j)
        # gm/ID falls and ID rises along the branch; interp needs a rising axis
        order = slice(None, None, -1) if key == "gm_id" else slice(None)
        axis = (ratio if key == "gm_id" else curve["id"])[order]
        if not axis[0] <= value <= axis[-1]:
            raise TableRangeError(f"{what} = {value:g} is outside the table "
                                  f"({axis[0]:g} to {axis[-1]:g}) at L = {self.lengths[k]} um")
        out = {f: float(np.interp(value, axis, curve[f][order])) for f in FIELDS}
        out["vgs"] = float(np.interp(value, axis, vgs[order]))
        return out

    def lookup(self, device, corner, temp, l, gm_id=None, id_w=None, vds=0.4):
        """VGS, ID/W, gm/gds, fT and the rest at one gm/ID (or one ID/W) and L.

        Raises TableRangeError for any point outside the table instead of
        extrapolating.  Between two swept lengths the values are interpolated
        in log L, and between the two VDS slices linearly, at equal gm/ID
        (or ID/W).
        """
        if (gm_id is None) == (id_w is None):
            raise ValueError("give exactly one of gm_id and id_w")
        index, j, vds_weight = self._slice(device, corner, temp, vds)
        k, weight = self._bracket(l)
        key, value, what = ("gm_id", gm_id, "gm/ID") if gm_id is not None else ("id_w", id_w, "ID/W")
        if not np.isfinite(value) or value <= 0:
            raise TableRangeError(f"{what} = {value} is not a positive number")
        corners = []
        for kk, wl in ((k, 1 - weight), (k + 1, weight)):
            for jj, wv in ((j, 1 - vds_weight), (j + 1, vds_weight)):
                if wl * wv > 0:
                    corners.append((wl * wv, self._point_at(index, kk, jj, key, value, what)))
        point = {f: sum(w * p[f] for w, p in corners) for f in corners[0][1]}
        point["gm_id"] = point["gm"] / point["id"]
        point["id_w"] = point["id"]
        point["gm_gds"] = point["gm"] / point["gds"]
        point["ft"] = point["gm"] / (2 * np.pi * point["cgg"])
        return point


def lookup(device, corner, temp, l, gm_id=None, id_w=None, vds=0.4, table=None):
    return (table or Table()).lookup(device, corner, temp, l, gm_id=gm_id, id_w=id_w, vds=vds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lubeloop.gmid",
                                     description="sweep the short gm/ID table in ngspice")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    table = sweep(workers=args.workers)
    write(table, args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

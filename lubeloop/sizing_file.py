"""Reader of the OTA sizing file, shared by the schematic, the layout and the sizer."""

import math
import tomllib

from lubeloop import ota

EVEN_ROLES = ("pair", "tail", "src", "fcas", "rcas", "sink", "cmfb")
WF_MIN, WF_MAX, L_MIN = 0.5, 5.0, 0.35


class SizingError(ValueError):
    pass


def on_grid(value, step=0.01):
    return abs(value / step - round(value / step)) < 1e-6


def role_tables(path, tables, kinds, owner):
    """(role, kind, table, where) of every role in kinds, each table with its kind, l, wf and nf;
    SizingError for a missing or unknown role, a missing key or another kind."""
    missing = sorted(set(kinds) - set(tables))
    if missing:
        raise SizingError(f"{path}: missing roles {', '.join(missing)}")
    extra = sorted(set(tables) - set(kinds))
    if extra:
        raise SizingError(f"{path}: unknown roles {', '.join(extra)}")
    found = []
    for role, kind in kinds.items():
        table = tables[role]
        where = f"{path}: role.{role}"
        for key in ("kind", "l", "wf", "nf"):
            if key not in table:
                raise SizingError(f"{where} has no {key}")
        if table["kind"] != kind:
            raise SizingError(f"{where} is {table['kind']}, {owner} needs {kind}")
        found.append((role, kind, table, where))
    return found


def read_sizing(path):
    """Polarity and {role: {kind, l, wf, nf}} of a sizing file; SizingError on any fault."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error

    polarity = data.get("polarity")
    if polarity not in ("nmos", "pmos"):
        raise SizingError(f"{path}: polarity must be nmos or pmos, not {polarity!r}")

    tables = data.get("role")
    if not isinstance(tables, dict):
        raise SizingError(f"{path}: no [role.*] tables")

    devices = ota.devices(polarity)
    kinds = {}
    for device in devices:
        kinds.setdefault(device.role, device.kind)
        if kinds[device.role] != device.kind:
            raise SizingError(f"role {device.role} mixes {kinds[device.role]} and {device.kind}")

    sizes = {}
    for role, kind, table, where in role_tables(path, tables, kinds, "the OTA"):
        l, wf, nf = table["l"], table["wf"], table["nf"]
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise SizingError(f"{where}: nf must be a positive integer, not {nf!r}")
        if role in EVEN_ROLES and nf % 2:
            raise SizingError(f"{where}: nf must be even, not {nf}")
        for key, value in (("l", l), ("wf", wf)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{where}: {key} must be a number, not {value!r}")
            if not on_grid(value):
                raise SizingError(f"{where}: {key} = {value} is off the 0.01 um grid")
        if not WF_MIN <= wf <= WF_MAX:
            raise SizingError(f"{where}: wf = {wf} um is outside 0.5 to 5 um")
        if l < L_MIN:
            raise SizingError(f"{where}: l = {l} um is under 0.35 um")

        sizes[role] = {"kind": kind, "l": float(l), "wf": float(wf), "nf": nf}

    return polarity, sizes

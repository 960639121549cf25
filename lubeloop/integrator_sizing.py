"""Reader of the integrator's sizing file, shared by the schematic, the layout and the benches."""

import math
import tomllib

from lubeloop import integrator
from lubeloop.sizing_file import SizingError, on_grid, role_tables

KIND_LIMITS = {            # least L and least finger width in um
    integrator.NFET: (0.15, 0.42),
    integrator.PFET: (0.35, 0.42),      # the kit's pfet_01v8_lvt has no model under 0.35 um
    integrator.LOGIC_N: (0.15, 0.42),
    integrator.LOGIC_P: (0.15, 0.42),
    integrator.NATIVE: (0.5, 0.42),
}
ARRAY_KEYS = ("cs_units", "ci_units", "cc_units", "csc_units")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} must be a number, not {value!r}")
    return float(value)


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{where} must be a positive integer, not {value!r}")
    return value


def roles():
    """{role: kind} of every device of ours in the integrator."""
    kinds = {}
    for cell in integrator.cells(1, 1, 1):
        for device in cell.devices:
            if kinds.setdefault(device.role, device.kind) != device.kind:
                raise SizingError(f"role {device.role} mixes {kinds[device.role]} and {device.kind}")
    return kinds


def read_sizing(path):
    """{"unit": {...}, "array": {...}, "role": {role: {kind, l, wf, nf}}, "ota": path}."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error

    unit = data.get("unit")
    if not isinstance(unit, dict):
        raise SizingError(f"{path}: no [unit] table")
    if unit.get("kind") != integrator.MIM:
        raise SizingError(f"{path}: unit.kind must be {integrator.MIM}, not {unit.get('kind')!r}")
    width = _number(unit.get("w"), f"{path}: unit.w")
    if not on_grid(width) or width < 2.0:
        raise SizingError(f"{path}: unit.w = {width} um is off the 0.01 um grid or under 2 um")

    array = data.get("array")
    if not isinstance(array, dict):
        raise SizingError(f"{path}: no [array] table")
    counts = {key: _count(array.get(key), f"{path}: array.{key}") for key in ARRAY_KEYS}
    if counts["cs_units"] != integrator.BITS:
        raise SizingError(f"{path}: array.cs_units must be {integrator.BITS}, one a DAC level")

    tables = data.get("role")
    if not isinstance(tables, dict):
        raise SizingError(f"{path}: no [role.*] tables")
    kinds = roles()
    sizes = {}
    for role, kind, table, where in role_tables(path, tables, kinds, "the integrator"):
        l = _number(table["l"], f"{where}: l")
        wf = _number(table["wf"], f"{where}: wf")
        nf = _count(table["nf"], f"{where}: nf")
        for key, value in (("l", l), ("wf", wf)):
            if not on_grid(value):
                raise SizingError(f"{where}: {key} = {value} is off the 0.01 um grid")
        least_l, least_w = KIND_LIMITS[kind]
        if l < least_l - 1e-9 or wf < least_w - 1e-9 or wf > 5.0 + 1e-9:
            raise SizingError(f"{where}: l = {l}, wf = {wf} um is outside what {kind} allows "
                              f"here (l at least {least_l}, wf {least_w} to 5)")
        sizes[role] = {"kind": kind, "l": l, "wf": wf, "nf": nf}

    return {"unit": {"kind": integrator.MIM, "w": width, "ff": unit.get("ff")},
            "array": counts, "role": sizes, "ota": data.get("ota", "design/ota.toml")}

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lubeloop import integrator_xschem as drawn

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def schematic_netlist(tmp_path_factory):
    """Text of the integrator's xschem netlist, drawn from the committed sizing in a folder of
    its own; a missing xschem raises, so the tests that take it fail rather than skip."""
    tmp_path = tmp_path_factory.mktemp("netlist")
    folder = tmp_path / "xschem"
    drawn.write(ROOT / "design" / "integrator.toml", folder)
    for name in ("ota.sch", "ota.sym", "xschemrc"):
        shutil.copy(ROOT / "xschem" / name, folder / name)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"),
                    "--tcl", "set top_is_subckt 1; set undo_type memory",
                    "-o", str(tmp_path), "-N", "integrator.spice", str(folder / "integrator.sch")],
                   check=True, env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT),
                   capture_output=True, timeout=120)
    return (tmp_path / "integrator.spice").read_text()

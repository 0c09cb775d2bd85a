# -----------------------------------------------------------------------------
# test_schematics.py   committed schematics match their device lists
# -----------------------------------------------------------------------------
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "design" / "src").glob("*.spice"))
CELLS = tomllib.loads((ROOT / "signoff" / "argyle.toml").read_text())["library"]["cells"]


def devices(text):
    lines = [line.split("$")[0].strip() for line in text.replace("\n+", " ").splitlines()]
    return sorted(line.split()[0].upper().lstrip("X") for line in lines if line and line[0] in "XxCcRrMm")


def test_every_leaf_has_a_device_list():
    assert sorted(CELLS) == sorted(path.stem for path in SOURCES)


@pytest.mark.parametrize("source", SOURCES, ids=[path.stem for path in SOURCES])
def test_schematic_is_current(source, tmp_path):
    fresh = tmp_path / f"{source.stem}.sch"
    subprocess.run([sys.executable, str(ROOT / "tools" / "schgen.py"), str(source), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "design" / f"{source.stem}.sch").read_text()


@pytest.mark.parametrize("source", SOURCES, ids=[path.stem for path in SOURCES])
def test_netlist_holds_every_device(source):
    netlist = ROOT / "build" / "netlist" / f"{source.stem}.spice"
    assert netlist.is_file(), "run make netlists first"
    body = re.sub(r"(?m)^\*.*\n", "", netlist.read_text())
    assert devices(body) == devices(source.read_text().split(".subckt", 1)[1].split("\n", 1)[1])

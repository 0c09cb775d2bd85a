# -----------------------------------------------------------------------------
# test_schematics.py   committed schematics match their device lists
# -----------------------------------------------------------------------------
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "design" / "src").glob("*.spice"))
CELLS = tomllib.loads((ROOT / "signoff" / "argyle.toml").read_text())["library"]["cells"]

SIZES = ("W", "L", "nf", "mult", "MF", "m")
DEFAULTS = {"nf": 1.0, "mult": 1.0, "MF": 1.0, "m": 1.0}
JUNCTIONS = ("ad", "as", "pd", "ps")
FET = re.compile(r"[np]fet_01v8(_lvt|_hvt)?$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


# -----------------------------------------------------------------------------
# Device list readers
# -----------------------------------------------------------------------------

def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    mantissa, suffix = match.groups()
    return float(mantissa) * SCALE.get((suffix or "").lower(), 1.0)


def device(words):
    """Name, nets in order, model and parameters of one device line."""
    name = words[0].upper()
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
    if name[0] in "CR":
        nets, model = positional[:2], None
        params["value"] = positional[2]
    else:
        nets, model = positional[:-1], positional[-1].removeprefix("sky130_fd_pr__")
    return name, {"nets": nets, "model": model, "params": params}


def read_source(path):
    """Ports and devices of a leaf's own device list."""
    ports, devices = None, {}
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower() == ".ends":
            break
        elif ports is not None:
            name, body = device(words)
            devices[name] = body
    return ports, devices


def read_netlist(path):
    """Ports and devices of the netlist that xschem wrote for a leaf."""
    ports, devices = None, {}
    for line in path.read_text().replace("\n+", " ").splitlines():
        line = line.strip()
        if line.lower().startswith("**.subckt"):
            ports = line.split()[2:]
        if not line or line[0] in "*.":
            continue
        name, body = device(shlex.split(line))
        devices[name] = body
    return ports, devices


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def size(params, key):
    if key in params:
        return number(params[key])
    return DEFAULTS.get(key)


def multiplier(params):
    """The instance multiplier m that the kit's symbols copy from mult or MF."""
    for key in ("m", "mult", "MF"):
        if key in params:
            return number(params[key])
    return 1.0


def differences(source, netlist):
    """Every way in which the netlist departs from the device list, as text."""
    source_ports, wanted = read_source(source)
    netlist_ports, found = read_netlist(netlist)
    where = f"{source.name} against {netlist.parent.name}/{netlist.name}"
    messages = []

    if source_ports != netlist_ports:
        messages.append(f"ports {source_ports} in the device list but {netlist_ports} in the netlist")
    for name in sorted(set(wanted) - set(found)):
        messages.append(f"{name}: missing from the netlist")
    for name in sorted(set(found) - set(wanted)):
        messages.append(f"{name}: in the netlist only")

    for name in sorted(set(wanted) & set(found)):
        mine, theirs = wanted[name], found[name]
        if mine["model"] != theirs["model"]:
            messages.append(f"{name}: model {mine['model']} in the device list but {theirs['model']} in the netlist")
        if len(mine["nets"]) != len(theirs["nets"]):
            messages.append(f"{name}: {len(mine['nets'])} nets in the device list but {len(theirs['nets'])} in the netlist")
        for index, (ours, xschem) in enumerate(zip(mine["nets"], theirs["nets"]), 1):
            if ours != xschem:
                messages.append(f"{name}: terminal {index} on {ours} in the device list but on {xschem} in the netlist")

        keys = [key for key in SIZES if key in mine["params"] or key in theirs["params"]]
        if "value" in mine["params"]:
            keys.append("value")
        for key in keys:
            ours, xschem = size(mine["params"], key), size(theirs["params"], key)
            if key == "m":
                ours = multiplier(mine["params"])
            if ours is None or xschem is None or abs(ours - xschem) > 1e-9 * max(abs(ours), abs(xschem)):
                shown = [side["params"].get(key, "absent") for side in (mine, theirs)]
                if key == "m" and "m" not in mine["params"]:
                    shown[0] = f"{ours:g} (its mult or MF)"
                messages.append(f"{name}: {key} = {shown[0]} in the device list but {shown[1]} in the netlist")

        # Junction areas are written by schgen and are not in the device list.
        if mine["model"] and FET.match(mine["model"]):
            missing = [key for key in JUNCTIONS if key not in theirs["params"]]
            if missing:
                messages.append(f"{name}: no {', '.join(missing)} in the netlist")

    return [f"{where}: {message}" for message in messages]


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def test_every_leaf_has_a_device_list():
    assert sorted(CELLS) == sorted(path.stem for path in SOURCES)


@pytest.mark.parametrize("source", SOURCES, ids=[path.stem for path in SOURCES])
def test_schematic_is_current(source, tmp_path):
    fresh = tmp_path / f"{source.stem}.sch"
    subprocess.run([sys.executable, str(ROOT / "tools" / "schgen.py"), str(source), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "design" / f"{source.stem}.sch").read_text()


@pytest.mark.parametrize("source", SOURCES, ids=[path.stem for path in SOURCES])
def test_netlist_equals_device_list(source):
    netlist = ROOT / "build" / "netlist" / f"{source.stem}.spice"
    assert netlist.is_file(), "run make netlists first"
    assert read_source(source)[1], f"{source.name}: no devices read"
    problems = differences(source, netlist)
    assert not problems, "\n".join(problems)


# one edit each to a copy of the divider's device list
EDITS = {
    "net":      ("XMN13 x1 e1 vss vss", "XMN13 x1 q1 vss vss", "XMN13: terminal 2 on q1"),
    "order":    ("XMN13 x1 e1 vss vss", "XMN13 e1 x1 vss vss", "XMN13: terminal 1 on e1"),
    "cell net": ("XUSW ratio0 tc", "XUSW ratio1 tc", "XUSW: terminal 1 on ratio1"),
    "width":    ("XMP11 p1a e1 vdd vdd pfet_01v8 W=1.26", "XMP11 p1a e1 vdd vdd pfet_01v8 W=1.27", "XMP11: W = 1.27"),
    "fingers":  ("XMP33 pck q1b vdd vdd pfet_01v8 W=2.52 L=0.15 nf=2", "XMP33 pck q1b vdd vdd pfet_01v8 W=2.52 L=0.15 nf=1", "XMP33: nf = 1"),
    "value":    ("CWPC pck vss 4f", "CWPC pck vss 5f", "CWPC: value = 5f"),
    "missing":  ("CWPC pck vss 4f\n", "", "CWPC: in the netlist only"),
}


def test_comparison_passes_the_divider_as_committed():
    netlist = ROOT / "build" / "netlist" / "div.spice"
    assert netlist.is_file(), "run make netlists first"
    assert differences(ROOT / "design" / "src" / "div.spice", netlist) == []


@pytest.mark.parametrize("edit", EDITS, ids=list(EDITS))
def test_comparison_catches_an_edit(edit, tmp_path):
    old, new, expected = EDITS[edit]
    source = ROOT / "design" / "src" / "div.spice"
    netlist = ROOT / "build" / "netlist" / "div.spice"
    assert netlist.is_file(), "run make netlists first"
    text = source.read_text()
    assert text.count(old) == 1, f"the edit needs exactly one {old!r} in {source.name}"
    changed = tmp_path / "div.spice"
    changed.write_text(text.replace(old, new))

    problems = differences(changed, netlist)
    name = expected.split(":")[0]
    assert any(expected in problem for problem in problems), "\n".join(problems) or "no difference found"
    assert all(f": {name}:" in problem for problem in problems), "\n".join(problems)

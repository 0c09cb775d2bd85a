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
DRAWN = ["ring"]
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

def test_every_leaf_has_a_device_list_or_a_drawn_schematic():
    assert sorted(CELLS) == sorted([path.stem for path in SOURCES] + DRAWN)
    for name in DRAWN:
        assert (ROOT / "design" / f"{name}.sch").is_file()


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


# -----------------------------------------------------------------------------
# The drawn ring: nine stage instances and the stage's own devices
# -----------------------------------------------------------------------------

RING_PORTS = ["vdd", "vss", "vtail", "vtailp", "band0", "band1", "band2", "band3", "ring_en", "ring_rst",
              *(f"ph{k}" for k in range(9))]
STAGE_PORTS = ["vdd", "vss", "vtail", "vtailp", "ring_en", "ring_enb", "rstp", "rstn",
               "band0", "band1", "band2", "band3", "in1", "in3", "out"]

# model and nets of every stage device, names aside
STAGE = sorted([
    ("pfet_01v8", ("pt", "ring_enb", "vdd", "vdd")),
    ("pfet_01v8", ("ps", "vtailp", "pt", "vdd")),
    ("pfet_01v8", ("out", "in3", "ps", "vdd")),
    ("pfet_01v8", ("out", "in1", "ps", "vdd")),
    ("nfet_01v8_lvt", ("out", "in3", "ns", "vss")),
    ("nfet_01v8_lvt", ("out", "in1", "ns", "vss")),
    ("nfet_01v8", ("ns", "vtail", "nt", "vss")),
    ("nfet_01v8", ("nt", "ring_en", "vss", "vss")),
    ("pfet_01v8", ("out", "rstp", "vdd", "vdd")),
    ("nfet_01v8", ("out", "rstn", "vss", "vss")),
    *(("cap_mim_m3_1", ("out", f"cb{bit}")) for bit in range(4)),
    *(("nfet_01v8", (f"cb{bit}", f"band{bit}", "vss", "vss")) for bit in range(4)),
    *(("pfet_01v8", (f"cb{bit}", f"band{bit}", "out", "vdd")) for bit in range(4)),
])


def read_subcircuits(path):
    """Ports and device lines of every subcircuit in an xschem netlist, the top one included."""
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text().replace("\n+", " "))
    found, inside = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or line[0] == "*":
            continue
        words = shlex.split(line)
        if words[0].lower() == ".subckt":
            inside = words[1]
            found[inside] = {"ports": words[2:], "devices": {}}
        elif words[0].lower() == ".ends":
            inside = None
        elif inside:
            name, body = device(words)
            found[inside]["devices"][name] = body
    return found


@pytest.fixture(scope="module")
def ring():
    netlist = ROOT / "build" / "netlist" / "ring.spice"
    assert netlist.is_file(), "run make netlists first"
    return read_subcircuits(netlist)


def test_ring_is_nine_stages(ring):
    assert ring["ring"]["ports"] == RING_PORTS
    stages = {name: body for name, body in ring["ring"]["devices"].items() if body["model"] == "ring_stage"}
    assert len(stages) == 9
    others = [body["model"] for body in ring["ring"]["devices"].values() if body["model"] != "ring_stage"]
    assert sorted(others) == ["nfet_01v8", "nfet_01v8", "pfet_01v8", "pfet_01v8"], "only the enable and reset inverters sit beside the stages"

    outputs = {}
    for body in stages.values():
        pins = dict(zip(STAGE_PORTS, body["nets"]))
        assert len(body["nets"]) == len(STAGE_PORTS)
        k = int(pins["out"].removeprefix("ph"))
        outputs[k] = pins
    assert sorted(outputs) == list(range(9))
    for k, pins in outputs.items():
        assert pins["in1"] == f"ph{(k - 1) % 9}", f"stage {k}: look-back 1"
        assert pins["in3"] == f"ph{(k - 3) % 9}", f"stage {k}: look-back 3"
        shared = [pins[port] for port in STAGE_PORTS[:6] + STAGE_PORTS[8:12]]
        assert shared == ["vdd", "vss", "vtail", "vtailp", "ring_en", "ring_enb", "band0", "band1", "band2", "band3"]
        reset = ("ring_rstb", "vss") if k % 2 == 0 else ("vdd", "ring_rst")
        assert (pins["rstp"], pins["rstn"]) == reset, f"stage {k}: reset"


def test_ring_inverters(ring):
    devices = [body for body in ring["ring"]["devices"].values() if body["model"] != "ring_stage"]
    found = sorted((body["model"], tuple(body["nets"])) for body in devices)
    assert found == sorted([
        ("pfet_01v8", ("ring_enb", "ring_en", "vdd", "vdd")),
        ("nfet_01v8", ("ring_enb", "ring_en", "vss", "vss")),
        ("pfet_01v8", ("ring_rstb", "ring_rst", "vdd", "vdd")),
        ("nfet_01v8", ("ring_rstb", "ring_rst", "vss", "vss")),
    ])


def test_ring_stage_devices(ring):
    stage = ring["ring_stage"]
    assert stage["ports"] == STAGE_PORTS
    assert sorted((body["model"], tuple(body["nets"])) for body in stage["devices"].values()) == STAGE
    for name, body in stage["devices"].items():
        if FET.match(body["model"]):
            missing = [key for key in JUNCTIONS if key not in body["params"]]
            assert not missing, f"{name}: no {', '.join(missing)}"

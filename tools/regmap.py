#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# regmap.py   C register map from the logic's register block
# -----------------------------------------------------------------------------
"""Write sw/argyle_regs.h from rtl/regs.sv.

Usage: regmap.py REGS_SV OUTPUT. Every definition that the header needs must
be found exactly once and agree with the others, or nothing is written."""
import re
import sys
from pathlib import Path

COMMAND   = "python3 tools/regmap.py rtl/regs.sv sw/argyle_regs.h"
SOURCE    = "rtl/regs.sv"
REGISTERS = ["CTRL", "RATIO", "BAND", "PUMP", "DUTY", "STATUS", "ID"]
CTRL_BITS = ["enable", "auto_band", "auto_duty", "restart", "clear_status"]
STATUS    = ["locked", "lol", "band_fail", "duty_fail", "ref_lost", "mode_fault", "lock_fail", "busy",
             "bad_ratio", "clk_ready"]
FIELDS    = {"RATIO": ["ratio"], "BAND": ["band"], "PUMP": ["pump", "pump_override"], "DUTY": ["duty"]}
WIDTH     = 16

# the logic's names for fields whose register name differs
RENAMES   = {"run_enable": "enable", "ratio_setting": "ratio", "band_setting": "band",
             "pump_setting": "pump", "duty_setting": "duty"}


class RegmapError(ValueError):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise RegmapError(f"{what}: {len(found)} definitions found, one expected")
    return found[0]


def number(literal, what):
    match = re.fullmatch(r"(\d+)'([dhb])([0-9a-fA-F_]+)", literal)
    if not match:
        raise RegmapError(f"{what}: {literal!r} is not a sized literal")
    base = {"d": 10, "h": 16, "b": 2}[match[2]]
    try:
        value = int(match[3].replace("_", ""), base)
    except ValueError:
        raise RegmapError(f"{what}: {literal!r} is not a number") from None
    if value >= 1 << int(match[1]):
        raise RegmapError(f"{what}: {literal!r} does not fit its width")
    return value


def constant(text, name, width):
    literal = one(rf"^\s*localparam\s+logic\s+\[{width - 1}:0\]\s+{name}\s*=\s*([^;\s]+)\s*;", text, name)
    return number(literal, name)


def branch(text, register):
    """Statements of the write case for a register, up to the next label."""
    match = re.search(rf"^\s*ADDR_{register}\s*:(.*?)(?=^\s*(?:ADDR_\w+|default)\s*:)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise RegmapError(f"no write branch for {register}")
    return match[1]


def bits(statements, register):
    """(name, low, width) of each wdata slice assigned in a write branch."""
    found = []
    for signal, high, low in re.findall(r"(\w+)\s*<=\s*wdata\[(\d+)(?::(\d+))?\]\s*;", statements):
        low = int(low) if low else int(high)
        found.append((RENAMES.get(signal, signal), low, int(high) - low + 1))
    if not found:
        raise RegmapError(f"the write branch for {register} assigns no wdata bits")
    return found


def status_bits(text):
    body = one(r"^\s*assign\s+status\s*=\s*\{([^}]*)\}\s*;", text, "status word")
    items = [item.strip() for item in body.split(",")]
    layout, position = {}, WIDTH
    for item in items:
        if re.fullmatch(r"\d+'[dhb]\w+", item):
            number(item, "status padding")
            position -= int(item.split("'")[0])
            continue
        name = re.match(r"[A-Za-z_]\w*", item)
        if not name:
            raise RegmapError(f"status word: {item!r} is not a signal")
        position -= 1
        if name[0] in layout:
            raise RegmapError(f"status word: {name[0]} appears twice")
        layout[name[0]] = position
    if position != 0:
        raise RegmapError(f"status word is {WIDTH - position} bits wide, {WIDTH} expected")
    missing = [name for name in STATUS if name not in layout]
    if missing:
        raise RegmapError(f"status word lacks {', '.join(missing)}")
    return {name: layout[name] for name in STATUS}


def parse(text):
    addresses = {name: constant(text, f"ADDR_{name}", 3) for name in REGISTERS}
    if len(set(addresses.values())) != len(addresses):
        raise RegmapError("two registers share an address")

    ctrl = {name: low for name, low, width in bits(branch(text, "CTRL"), "CTRL") if width == 1}
    ctrl["clear_status"] = int(one(r"^\s*assign\s+clear_status\s*=.*ADDR_CTRL.*wdata\[(\d+)\]\s*;", text,
                                   "clear_status"))
    missing = [name for name in CTRL_BITS if name not in ctrl]
    if missing:
        raise RegmapError(f"CTRL lacks {', '.join(missing)}")
    ctrl = {name: ctrl[name] for name in CTRL_BITS}
    if len(set(ctrl.values())) != len(ctrl):
        raise RegmapError("two CTRL bits share a position")

    fields = {}
    for register, names in FIELDS.items():
        found = {name: (low, width) for name, low, width in bits(branch(text, register), register)}
        for name in names:
            if name not in found:
                raise RegmapError(f"{register} lacks the field {name}")
            fields[name] = found[name]

    ratio_min = constant(text, "RATIO_MIN", WIDTH)
    ratio_max = constant(text, "RATIO_MAX", WIDTH)
    low, width = fields["ratio"]
    if not 0 < ratio_min <= ratio_max < 1 << width:
        raise RegmapError(f"ratio bounds {ratio_min} to {ratio_max} do not fit the {width}-bit field")

    return {"addresses": addresses, "ctrl": ctrl, "status": status_bits(text), "fields": fields,
            "ratio_min": ratio_min, "ratio_max": ratio_max, "chip_id": constant(text, "CHIP_ID", WIDTH)}


def render(regmap):
    def row(name, value):
        return f"#define {name:<28} {value}"

    lines = [
        "// -----------------------------------------------------------------------------",
        "// argyle_regs.h   register map of the logic, generated",
        "// -----------------------------------------------------------------------------",
        f"// Generated by `{COMMAND}` from {SOURCE}, do not edit.",
        "",
        "#ifndef ARGYLE_REGS_H",
        "#define ARGYLE_REGS_H",
        "",
        "// addresses",
    ]
    lines += [row(f"ARGYLE_REG_{name}", f"{value}u") for name, value in regmap["addresses"].items()]
    lines += ["", "// CTRL"]
    lines += [row(f"ARGYLE_CTRL_{name.upper()}", f"(1u << {bit})") for name, bit in regmap["ctrl"].items()]
    lines += ["", "// STATUS"]
    lines += [row(f"ARGYLE_STATUS_{name.upper()}", f"(1u << {bit})") for name, bit in regmap["status"].items()]
    lines += ["", "// fields"]
    for name, (low, width) in regmap["fields"].items():
        if width == 1:
            lines.append(row(f"ARGYLE_{name.upper()}", f"(1u << {low})"))
            continue
        lines.append(row(f"ARGYLE_{name.upper()}_SHIFT", f"{low}u"))
        lines.append(row(f"ARGYLE_{name.upper()}_WIDTH", f"{width}u"))
        lines.append(row(f"ARGYLE_{name.upper()}_MASK", f"0x{((1 << width) - 1) << low:04x}u"))
    lines += [
        "",
        "// constants",
        row("ARGYLE_RATIO_MIN", f"{regmap['ratio_min']}u"),
        row("ARGYLE_RATIO_MAX", f"{regmap['ratio_max']}u"),
        row("ARGYLE_CHIP_ID", f"0x{regmap['chip_id']:04x}u"),
        "",
        "#endif",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: regmap.py REGS_SV OUTPUT", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        header = render(parse(text))
    except (OSError, RegmapError) as error:
        print(f"regmap: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(header)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

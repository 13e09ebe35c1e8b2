"""Subcircuits and devices of an extracted netlist, as the own checks read them."""

import re
from collections import namedtuple

# rated lengths in um (SG13G2 Process Specification, sections 2.4 and 2.5)
THICK = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS = (*THICK, *THIN)
ROLES = ("drain", "gate", "source", "bulk")

# kit subcircuits as extraction writes them, with their terminal counts
RESISTORS = {"rsil": 3, "rppd": 3, "rhigh": 3}
CAPACITORS = {"cap_cmim": 2, "cap_rfcmim": 3}
TERMINALS = {**dict.fromkeys(MOS, 4), **RESISTORS, **CAPACITORS}

SCALES = dict(t=1e12, g=1e9, meg=1e6, k=1e3, m=1e-3, u=1e-6, n=1e-9, p=1e-12, f=1e-15, a=1e-18)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")

# model "" for an R line, length in um for transistors only
Device = namedtuple("Device", "name model nets length")


class NetlistError(Exception):
    pass


def read_subcircuits(path):
    """[(name, ports, [(place, line)])] of one file, continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r";.*|\s\$.*", "", line).strip()
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append([f"{path}:{number}", line])

    found, current = [], None
    for place, line in joined:
        words = line.split()
        card = words[0].lower()
        if card == ".subckt" and not current and len(words) > 1:
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif card == ".ends" and current:
            found.append(current)
            current = None
        elif current:
            current[2].append((place, line))
        elif not card.startswith(".") or card in (".subckt", ".ends"):
            raise NetlistError(f"{place}: cannot read '{line}' outside a .subckt")
    if current:
        raise NetlistError(f"{path}: {current[0]} has no .ends")
    return found


def read_device(place, line):
    """The device of one line, or None for a capacitor."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    name, plain = words[0], [word for word in words if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if name[0] in "RrCc":
        if len(plain) < 3:
            raise NetlistError(f"{place}: {name} has fewer than two terminals")
        return Device(name, "", plain[1:3], None) if name[0] in "Rr" else None
    if name[0] not in "XxMm" or len(plain) < 2:
        raise NetlistError(f"{place}: cannot read '{line}'")

    model, nets = plain[-1].lower(), plain[1:-1]
    if model not in TERMINALS:
        raise NetlistError(f"{place}: {name} is a {model}, which is not a known device")
    if len(nets) != TERMINALS[model]:
        raise NetlistError(f"{place}: {name} has {len(nets)} terminals, not {TERMINALS[model]}")
    if model in CAPACITORS:
        return None
    if model in RESISTORS:
        return Device(name, model, nets, None)
    match = NUMBER.fullmatch(values.get("l", ""))
    if not match:
        raise NetlistError(f"{place}: {name} has no readable length (l={values.get('l', '')})")
    return Device(name, model, nets, float(match[1]) * SCALES.get(match[2], 1) * 1e6)


def read_cells(path):
    """{name: (ports, devices)} of every subcircuit, capacitors left out."""
    return {name: (ports, [device for place, line in body if (device := read_device(place, line))])
            for name, ports, body in read_subcircuits(path)}

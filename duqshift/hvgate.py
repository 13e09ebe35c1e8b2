"""Thick oxide and rated length on the nets of a cell that can reach 3.3 V."""

import argparse
import re
import sys
from collections import defaultdict, namedtuple

from duqshift.library import CELLS

# rated lengths in um (SG13G2 Process Specification, sections 2.4 and 2.5)
THICK = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS = (*THICK, *THIN)
ROLES = ("drain", "gate", "source", "bulk")
TOLERANCE_UM = 1e-6  # float rounding only

# kit subcircuits as extraction writes them, with their terminal counts
RESISTORS = {"rsil": 3, "rppd": 3, "rhigh": 3}
CAPACITORS = {"cap_cmim": 2, "cap_rfcmim": 3}
TERMINALS = {**dict.fromkeys(MOS, 4), **RESISTORS, **CAPACITORS}
HIGH, STOPS = "vddh", ("vdd", "vss")

SCALES = dict(t=1e12, g=1e9, meg=1e6, k=1e3, m=1e-3, u=1e-6, n=1e-9, p=1e-12, f=1e-15, a=1e-18)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")

# model "" for an R line, length in um for transistors only
Device = namedtuple("Device", "name model nets length")


class HvgateError(Exception):
    pass


def base(net):
    """The net that a piece belongs to. Resistance extraction writes pieces such as VSS__t2."""
    return net.split("__")[0]


def key(net):
    return base(net).lower()


def read_subcircuits(path):
    """[(name, ports, [(place, line)])] of one file, continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise HvgateError(f"{path}: {error.strerror}") from None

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
            raise HvgateError(f"{place}: cannot read '{line}' outside a .subckt")
    if current:
        raise HvgateError(f"{path}: {current[0]} has no .ends")
    return found


def read_device(place, line):
    """The device of one line, or None for a capacitor."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    name, plain = words[0], [word for word in words if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if name[0] in "RrCc":
        if len(plain) < 3:
            raise HvgateError(f"{place}: {name} has fewer than two terminals")
        return Device(name, "", plain[1:3], None) if name[0] in "Rr" else None
    if name[0] not in "Xx" or len(plain) < 2:
        raise HvgateError(f"{place}: cannot read '{line}'")

    model, nets = plain[-1].lower(), plain[1:-1]
    if model not in TERMINALS:
        raise HvgateError(f"{place}: {name} is a {model}, which the check does not know")
    if len(nets) != TERMINALS[model]:
        raise HvgateError(f"{place}: {name} has {len(nets)} terminals, not {TERMINALS[model]}")
    if model in CAPACITORS:
        return None
    if model in RESISTORS:
        return Device(name, model, nets, None)
    match = NUMBER.fullmatch(values.get("l", ""))
    if not match:
        raise HvgateError(f"{place}: {name} has no readable length (l={values.get('l', '')})")
    return Device(name, model, nets, float(match[1]) * SCALES.get(match[2], 1) * 1e6)


def reaching(cell, devices):
    """The nets that VDDH or a port at its level reaches through channels and resistors."""
    links = defaultdict(set)
    for device in devices:
        ends = device.nets[0:3:2] if device.model in MOS else device.nets[:2]
        first, second = map(key, ends)
        links[first].add(second)
        links[second].add(first)

    queue = [HIGH, *(name.lower() for name, pin in cell.pins.items() if pin.level == "VDDH")]
    marked = set()
    while queue:
        net = queue.pop()
        if net not in marked and net not in STOPS:
            marked.add(net)
            queue.extend(links[net])
    return marked


def offence(device, marked):
    """Why a transistor fails, or None."""
    on = [(role, base(net)) for role, net in zip(ROLES, device.nets) if key(net) in marked]
    if device.model not in MOS or not on:
        return None
    if device.model in THIN:
        on.sort(key=lambda pair: pair[0] != "gate")
        return "thin " + ", ".join(f"{role} on {net}" for role, net in on)
    rated = THICK[device.model]
    if device.length < rated - TOLERANCE_UM:
        return f"length {device.length:g} um under {rated:g} um on {on[0][1]}"
    return None


def natural(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


def check(paths):
    """{cell: (nets that reach 3.3 V, offender lines)} of every library cell in the files."""
    results = {}
    for path in paths:
        subcircuits = read_subcircuits(path)
        if not any(name.lower() in CELLS for name, _, _ in subcircuits):
            raise HvgateError(f"{path}: no library cell")

        for name, ports, body in subcircuits:
            if name.lower() not in CELLS:
                print(f"hvgate: {path}: {name} skipped, not a library cell", file=sys.stderr)
                continue
            name = name.lower()
            cell, given = CELLS[name], {port.lower() for port in ports}
            if missing := [pin for pin in [*cell.pins, *cell.supplies] if pin.lower() not in given]:
                raise HvgateError(f"{path}: {name} lacks the ports {' '.join(missing)}")
            if name in results:
                raise HvgateError(f"{path}: {name} is defined twice")

            devices = [device for place, line in body if (device := read_device(place, line))]
            marked = reaching(cell, devices)
            found = sorted(((one, why) for one in devices if (why := offence(one, marked))),
                           key=lambda pair: natural(pair[0].name))
            nets = {base(net) for net in [*ports, *(net for one in devices for net in one.nets)]
                    if key(net) in marked}
            lines = [f"offender {name} {one.name} {one.model}: {why}" for one, why in found]
            results[name] = (sorted(nets, key=natural), lines)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="thick oxide on the nets that reach 3.3 V")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        results = check(args.netlists)
    except HvgateError as error:
        sys.exit(f"hvgate: {error}")
    for name in sorted(results):
        nets, lines = results[name]
        print(f"hvgate: {name} nets at 3.3 V: {' '.join(nets)}", file=sys.stderr)
        print(f"{name} = {len(lines)}", *lines, sep="\n")


if __name__ == "__main__":
    main()

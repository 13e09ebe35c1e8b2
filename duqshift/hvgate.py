"""Thick oxide and rated length on the nets of a cell that can reach 3.3 V."""

import argparse
import re
import sys
from collections import defaultdict

from duqshift.library import CELLS
from duqshift.netlist import (MOS, ROLES, THICK, THIN, NetlistError, read_device,
                              read_subcircuits)

TOLERANCE_UM = 1e-6  # float rounding only
HIGH, STOPS = "vddh", ("vdd", "vss")

HvgateError = NetlistError


def base(net):
    """The net that a piece belongs to. Resistance extraction writes pieces such as VSS__t2."""
    return net.split("__")[0]


def key(net):
    return base(net).lower()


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

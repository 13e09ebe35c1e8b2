"""Input voltage at which a buffer's output crosses half its supply, from a DC sweep."""

import argparse
import os
import re
import sys

from duqshift import characterise, corners, library

STEP_MV = 1


class SwitchingError(Exception):
    pass


def deck(cell, ports, netlist, corner):
    """A DC sweep of the cell's one input over its whole level, printing each point."""
    (name,) = cell.inputs()
    (output,) = cell.outputs()
    top = corner.supply(cell.pins[name].level)
    lines = [f"* {cell.name} {corner.name}: switching point",
             *characterise._header("", corner, netlist)[1:],
             *characterise._supplies(cell, corner),
             f"vin {name} 0 0",
             characterise._instance(cell, ports),
             ".control", "set num_threads=1",
             f"dc vin 0 {top:g} {STEP_MV / 1000:g}",
             f"print v({output})",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(inputs, outputs, level):
    """The first input at which the output crosses level, linearly interpolated."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise SwitchingError("the sweep printed no curve")
    for index in range(1, len(inputs)):
        low, high = outputs[index - 1], outputs[index]
        if (low - level) * (high - level) <= 0 and low != high:
            share = (level - low) / (high - low)
            return inputs[index - 1] + share * (inputs[index] - inputs[index - 1])
    raise SwitchingError(f"the output never crosses {level:g} V")


def read_curve(log, path):
    """Sweep and output columns of ngspice's print of a DC sweep."""
    inputs, outputs = [], []
    for line in log.splitlines():
        match = re.match(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$", line)
        if not match:
            continue
        try:
            volts_in, volts_out = (float(value) for value in match.groups())
        except ValueError:
            raise SwitchingError(f"{path}: cannot read '{line.strip()}'") from None
        inputs.append(volts_in)
        outputs.append(volts_out)
    if not inputs:
        raise SwitchingError(f"{path}: no sweep printed")
    return inputs, outputs


def switching_point(cell_name, corner_name, netlist, folder, specification):
    cell = library.cell(cell_name)
    corner = corners.corner(corner_name, specification)
    ports = characterise.subckt_ports(netlist, cell.name)
    characterise.run_ngspice(deck(cell, ports, netlist, corner), folder, "switching")
    path = os.path.join(folder, "switching.log")
    inputs, outputs = read_curve(open(path).read(), path)
    (output,) = cell.outputs()
    return crossing(inputs, outputs, corner.supply(cell.pins[output].level) / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--work", default="build/switching")
    parser.add_argument("--specification", default=corners.SPECIFICATION)
    args = parser.parse_args()
    netlist = args.netlist or f"build/extracted/{args.cell}.spice"
    try:
        volts = switching_point(args.cell, args.corner, netlist,
                                os.path.join(args.work, args.corner, args.cell),
                                args.specification)
    except (SwitchingError, characterise.CharacteriseError, corners.CornerError,
            library.LibraryError) as error:
        sys.exit(f"switching: {error}")
    print(f"{args.cell} {args.corner}: switching point {volts:.4f} V")


if __name__ == "__main__":
    main()

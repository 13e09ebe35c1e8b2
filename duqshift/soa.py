"""Highest terminal voltages of the thin and thick devices of each cell, toggling and at power-up."""

import itertools
import os
import sys
from dataclasses import dataclass

import numpy

from duqshift import library, netlist
from duqshift.characterise import CharacteriseError, read_wrdata, run_ngspice
from duqshift.kit import KitError

TERMINALS = netlist.ROLES
SETTINGS = ("DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "VDD", "TEMP", "VDDH", "RAMP_PS",
            "UNIT_LOAD_FF")

# toggling
TOGGLE_MHZ = 200.0
TOGGLE_CYCLES = 4
LEAD_NS = 1.0
STEP_PS = 10.0
# power-up moves no faster than its 20 ns ramps
POWER_UP_STEP_PS = 100.0

# Supplies ramp in 20 ns, about twenty times the cell's delay at ss, so every node follows them
# as it would behind a regulator, and each ramp is followed by 50 ns. In duq_lsup_1 every node is
# within 1% of VDDH of its end value 1 ns after the last ramp, except the midpoints of the off
# pull-up stacks (p1, p2), which drift by leakage and take up to 18 ns at ss. settled() fails a
# run in which any node still moves more than 1% of VDDH in its last 10 ns.
RAMP_NS = 20.0
SETTLE_NS = 50.0
SETTLED_NS = 10.0
SETTLED_SHARE = 0.01

POWER_UPS = {"vdd_first": ("VDD", "VDDH"), "vddh_first": ("VDDH", "VDD")}
RUNS = ("toggle",) + tuple(f"{order}_inputs_{level}" for order in POWER_UPS
                           for level in ("low", "high"))


class SoaError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple  # drain, gate, source, bulk

    @property
    def thick(self):
        return self.model in netlist.THICK


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


@dataclass
class Peak:
    volts: float
    device: Device
    terminals: tuple  # two indexes into TERMINALS
    run: str
    time: float


# netlist

def read_devices(path):
    """The MOS devices of every .subckt in a netlist, by subcircuit name."""
    if not os.path.isfile(path):
        raise SoaError(f"{path}: no such file")
    try:
        cells = netlist.read_cells(path)
    except netlist.NetlistError as error:
        raise SoaError(str(error)) from None
    return {name: Subcircuit(name, ports, [Device(device.name, device.model, tuple(device.nets))
                                           for device in devices if device.model in netlist.MOS])
            for name, (ports, devices) in cells.items()}


# waveforms

def read_waves(path, vectors):
    """Times and the voltage of each net of a wrdata file, given {net: vector name}."""
    try:
        names, data = read_wrdata(path)
    except CharacteriseError as error:
        raise SoaError(str(error)) from None
    columns = {name: index for index, name in enumerate(names)}
    nodes = {}
    for net, vector in vectors.items():
        if vector.lower() not in columns:
            raise SoaError(f"{path}: no column {vector} for net {net}")
        nodes[net.lower()] = data[:, columns[vector.lower()]]
    return data[:, 0], nodes


def worst(devices, runs):
    """The highest voltage between two terminals of any device, over runs
    {name: (times, {net: volts})}."""
    peak = None
    for run, (times, nodes) in runs.items():
        for device in devices:
            volts = []
            for net in device.nets:
                if net.lower() not in nodes:
                    raise SoaError(f"run {run}: no waveform of net {net} ({device.name})")
                volts.append(nodes[net.lower()])
            for first, second in itertools.combinations(range(len(TERMINALS)), 2):
                across = numpy.abs(volts[first] - volts[second])
                index = int(numpy.argmax(across))
                if peak is None or across[index] > peak.volts:
                    peak = Peak(float(across[index]), device, (first, second), run,
                                float(times[index]))
    if peak is None:
        raise SoaError("no device to judge")
    return peak


def settled(run, times, nodes, volts):
    """Fails unless every node stays within its share of volts over the last window."""
    last = times >= times[-1] - SETTLED_NS * 1e-9
    for net, values in nodes.items():
        moved = float(values[last].max() - values[last].min())
        if moved > SETTLED_SHARE * volts:
            raise SoaError(f"run {run}: {net} still moves {moved:.3g} V in the last "
                           f"{SETTLED_NS:g} ns")


# decks

def read_settings(environment):
    missing = [name for name in SETTINGS if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise SoaError(f"no {', '.join('SIGNOFF_' + name for name in missing)} in the environment")
    settings = {name.lower(): environment[f"SIGNOFF_{name}"] for name in SETTINGS}
    for name in ("vdd", "temp", "vddh", "ramp_ps", "unit_load_ff"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise SoaError(f"SIGNOFF_{name.upper()} is no number: {settings[name]}") from None
    return settings


def vectors(subcircuit):
    """{net: ngspice vector} of every net of the devices, ports at the top, the rest inside xdut."""
    ports = {port.lower() for port in subcircuit.ports}
    nets = {net for device in subcircuit.devices for net in device.nets}
    return {net: f"v({net})" if net.lower() in ports else f"v(xdut.{net})"
            for net in sorted(nets)}


def deck(cell, subcircuit, run, settings, data):
    levels = {"VDD": settings["vdd"], "VDDH": settings["vddh"]}
    if run == "toggle":
        stop = LEAD_NS + TOGGLE_CYCLES * 1e3 / TOGGLE_MHZ
        step = STEP_PS
        waves = {name: f"{volts:g}" for name, volts in levels.items()}
    else:
        order = POWER_UPS[run.split("_inputs_")[0]]
        stop = LEAD_NS + len(order) * (RAMP_NS + SETTLE_NS)
        step = POWER_UP_STEP_PS
        waves = {}
        for position, name in enumerate(order):
            start = LEAD_NS + position * (RAMP_NS + SETTLE_NS)
            waves[name] = f"pwl(0 0 {start:g}n 0 {start + RAMP_NS:g}n {levels[name]:g})"

    lines = [f"* Generated by duqshift/soa.py: {cell.name}, {run} at {settings['corner']}",
             f'.include "{settings["header"]}"',
             f'.include "{settings["netlist"]}"']
    lines += [f"v{name} {name} 0 {wave}" for name, wave in waves.items()]
    lines.append("vVSS VSS 0 0")
    for name in cell.inputs():
        level = cell.pins[name].level
        if run == "toggle":
            period = 1e6 / TOGGLE_MHZ
            ramp = settings["ramp_ps"]
            lines.append(f"v{name} {name} 0 pulse(0 {levels[level]:g} {LEAD_NS:g}n {ramp:g}p "
                         f"{ramp:g}p {period / 2 - ramp:g}p {period:g}p)")
        elif run.endswith("_high"):
            lines.append(f"v{name} {name} 0 {waves[level]}")
        else:
            lines.append(f"v{name} {name} 0 0")
    load = settings["unit_load_ff"] * cell.drive
    lines += [f"c{name} {name} 0 {load:g}f" for name in cell.outputs()]
    known = set(cell.pins) | set(cell.supplies)
    unknown = [port for port in subcircuit.ports if port not in known]
    if unknown:
        raise SoaError(f"{subcircuit.name}: the library has no pin {', '.join(unknown)}")
    lines.append(f"xdut {' '.join(subcircuit.ports)} {subcircuit.name}")
    lines += [".control",
              "set num_threads=1",
              f"tran {step:g}p {stop:g}n 0 {step:g}p",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {data} {' '.join(vectors(subcircuit).values())}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(cell, subcircuit, settings):
    runs = {}
    for run in RUNS:
        name = f"{cell.name}_{run}"
        data = f"{name}.txt"
        run_ngspice(deck(cell, subcircuit, run, settings, data), settings["dir"], name)
        times, nodes = read_waves(os.path.join(settings["dir"], data), vectors(subcircuit))
        if run != "toggle":
            settled(run, times, nodes, settings["vddh"])
        runs[run] = times, nodes
    return runs


def describe(cell, kind, peak, share=None):
    first, second = peak.terminals
    nets = peak.device.nets
    volts = f"{peak.volts:.4f} V" + ("" if share is None else f", {share:.4f} of VDDH")
    return (f"{cell} {kind}: {volts} on {peak.device.name} ({peak.device.model}) from "
            f"{TERMINALS[first]} ({nets[first]}) to {TERMINALS[second]} ({nets[second]}) "
            f"in {peak.run} at {peak.time * 1e9:.3f} ns, file {cell}_{peak.run}.txt")


def main():
    try:
        settings = read_settings(os.environ)
        subcircuits = read_devices(settings["netlist"])
        judged = [name for name in library.CELLS if name in subcircuits
                  and any(device.thick for device in subcircuits[name].devices)]
        if not judged:
            raise SoaError(f"{settings['netlist']}: no library cell with thick-oxide devices")
        report = [f"* Generated by duqshift/soa.py at {settings['corner']} (process "
                  f"{settings['process']}, {settings['temp']:g} C, VDD {settings['vdd']:g} V, "
                  f"VDDH {settings['vddh']:g} V)"]
        figures = []
        for name in judged:
            cell, subcircuit = library.cell(name), subcircuits[name]
            runs = simulate(cell, subcircuit, settings)
            thin = [device for device in subcircuit.devices if not device.thick]
            if not thin:
                raise SoaError(f"{name}: no thin-oxide device")
            thin = worst(thin, runs)
            thick = worst([device for device in subcircuit.devices if device.thick], runs)
            share = thick.volts / settings["vddh"]
            report += [describe(name, "thin-oxide", thin),
                       describe(name, "thick-oxide", thick, share)]
            short = name.removeprefix("duq_")
            figures += [f"{short}_lv_max_v = {thin.volts:.4f}", f"{short}_hv_share = {share:.4f}"]
    except (SoaError, CharacteriseError, KitError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(settings["dir"], "soa_report.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    print("\n".join(report[1:]), file=sys.stderr)
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

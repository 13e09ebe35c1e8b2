"""Delay, slew, energy, input capacitance and leakage of a cell from its extracted netlist."""

import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from duqshift import corners, kit, library

# delays at 50% of each pin's own supply, slews from 20% to 80%, as in the kit's Liberty
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# the straight ramp that signoff drives, whose 20% to 80% time is the index slew
SLEW_SHARE = SLEW_HIGH - SLEW_LOW
LEAD_NS = 0.1
# an edge is settled once the output is within this share of the supply of its rail
SETTLED_SHARE = 0.02
# first window after the input ramp, widened by doubling until the output settles
SETTLE_BASE_NS = 1.0
SETTLE_NS_PER_PF = 30.0
SETTLE_TRIES = 5
STEP_MIN_PS = 1.0
STEP_MAX_PS = 200.0
STEPS_PER_SETTLE = 400
STEPS_PER_EDGE = 5
STEPS_PER_RAMP = 10
# kit flip-flop whose pulse width tables give the clock slews of ours
PULSE_REFERENCE = "sg13g2_dfrbp_1"
# pulse width search: the first trial width past the ramp, its doublings, the halvings after
PULSE_FIRST_NS = 0.5
PULSE_TRIES = 4
PULSE_STEPS = 9
PULSE_STEPS_PER_EDGE = 10
# a pulse works if every output is within this share of the supply of its rail this long
# after the pulse's second edge
PULSE_SHARE = 0.1
PULSE_SETTLE_NS = 1.0
# an operating point holds a state if every storage net is within this share of its rail
HELD_SHARE = 0.1


class CharacteriseError(Exception):
    pass


def subckt_ports(netlist, cell):
    if not os.path.isfile(netlist):
        raise CharacteriseError(f"{netlist}: no such file (run make extract)")
    text = open(netlist).read()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def _header(title, corner, netlist=None, seed=None):
    """Models of the corner, or their mismatch sections with the sample's seed."""
    models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    section = f"mos_{corner.process}_mismatch" if seed else f"mos_{corner.process}"
    lines = [f"* {title}",
             f".lib {models}/cornerMOSlv.lib {section}",
             f".lib {models}/cornerMOShv.lib {section}"]
    if seed:
        lines.append(f".option seed={seed}")
    if netlist:
        lines.append(f".include {os.path.abspath(netlist)}")
    return lines + [f".temp {corner.temp:g}", ".option reltol=1e-4"]


def _supplies(cell, corner):
    return [f"v{name} {name} 0 {corner.supply(name):g}" for name in cell.supplies]


def _output_edge(input_edge, positive):
    if positive:
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def _step_ps(step):
    return min(STEP_MAX_PS, max(STEP_MIN_PS, step))


def _instance(cell, ports):
    missing = [name for name in list(cell.pins) + list(cell.supplies) if name not in ports]
    if missing:
        raise CharacteriseError(f"{cell.name}: the netlist has no port {', '.join(missing)}")
    return f"xdut {' '.join(ports)} {cell.name}"


def timing_deck(cell, corner, netlist, ports, arc, side, load_pf, slews, settles, steps):
    """One run: each slew in turn, a rising then a falling input edge, measured per window."""
    related, output = arc["related"], arc["output"]
    follows = arc["positive"][arc["sides"].index(side)]
    vin = corner.supply(cell.pins[related].level)
    vout = corner.supply(cell.pins[output].level)
    lines = _header(f"{cell.name} {corner.name}: {related} to {output}, {load_pf:g} pF",
                    corner, netlist)
    lines += [".param ramp=1e-11 t1=1e-9"]
    lines += _supplies(cell, corner)
    lines.append(f"vin {related} 0 pwl(0 0 {LEAD_NS}n 0 {{{LEAD_NS}n+ramp}} {vin:g} "
                 f"{{t1}} {vin:g} {{t1+ramp}} 0)")
    for name, level in side.items():
        lines.append(f"vside_{name} {name} 0 {corner.supply(cell.pins[name].level) * level:g}")
    for name in cell.outputs():
        lines.append(f"cload_{name} {name} 0 {load_pf if name == output else 0:g}p")
    lines.append(_instance(cell, ports))
    lines += [".control", "set num_threads=1"]
    for point, (slew, settle, step) in enumerate(zip(slews, settles, steps)):
        ramp = slew / SLEW_SHARE
        t0 = LEAD_NS
        t1 = t0 + ramp + settle
        stop = t1 + ramp + settle
        lines += [f"alterparam ramp={ramp:.6g}n",
                  f"alterparam t1={t1:.6g}n",
                  "reset",
                  # a little past the last window, where find at= would be out of range
                  f"tran {step:.4g}p {stop + 0.01:.6g}n"]
        edges = (("rise", t0, t1), ("fall", t1, stop))
        for window, (edge, start, end) in enumerate(edges, 1):
            out_edge = _output_edge(edge, follows)
            low, high = (SLEW_LOW, SLEW_HIGH) if out_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
            lines += [
                f"meas tran delay{window} trig v({related}) val={vin * DELAY_SHARE:g} {edge}=1 "
                f"targ v({output}) val={vout * DELAY_SHARE:g} td={start:.6g}n {out_edge}=1",
                f"meas tran slew{window} trig v({output}) val={vout * low:g} td={start:.6g}n "
                f"{out_edge}=1 targ v({output}) val={vout * high:g} td={start:.6g}n "
                f"{out_edge}=1",
                f"meas tran end{window} find v({output}) at={end:.6g}n",
                f"meas tran qin{window} integ i(vin) from={start:.6g}n to={end:.6g}n"]
            for supply in cell.supplies:
                if supply in library.GROUNDS:
                    continue
                lines += [
                    f"meas tran q{supply}{window} integ i(v{supply}) from={start:.6g}n "
                    f"to={end:.6g}n"]
        lines.append(f"echo duq-point {point}")
        lines += [f"print {name}" for name in ["end1", "end2"] + _measures(cell)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, netlist, ports, states):
    lines = _header(f"{cell.name} {corner.name}: leakage", corner, netlist)
    lines += _supplies(cell, corner)
    for name in cell.inputs():
        lines.append(f"vin_{name} {name} 0 0")
    lines.append(_instance(cell, ports))
    lines += [".control", "set num_threads=1"]
    for point, state in enumerate(states):
        for name, level in state.items():
            volts = corner.supply(cell.pins[name].level) * level
            lines.append(f"alter vin_{name} dc={volts:g}")
        lines += ["op", f"echo duq-point {point}"]
        for supply in cell.supplies:
            if supply not in library.GROUNDS:
                lines.append(f"print i(v{supply})")
        for name in cell.inputs():
            lines.append(f"print i(vin_{name})")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    """Run one deck in its own folder on one thread; the printed values of each point."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(kit.kit_root(), "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(folder, ".spiceinit"))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment["PDK_ROOT"] = os.path.dirname(kit.kit_root())
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    return parse_output(log, path, result.returncode)


def read_wrdata(path, expected=None):
    """Vector names, lower case, and the rows of a wrdata file with one scale and vector names,
    which must be the expected ones where they are given."""
    if not os.path.isfile(path):
        raise CharacteriseError(f"{path}: ngspice wrote no waveforms")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        if expected and names != expected:
            raise CharacteriseError(f"{path}:1: expected the columns {' '.join(expected)}, "
                                    f"got {names}")
        if names[:1] != ["time"] or len(names) < 2:
            raise CharacteriseError(f"{path}:1: expected a time column and vector names, "
                                    f"got {names}")
        rows = []
        for number, line in enumerate(handle, 2):
            try:
                row = [float(field) for field in line.split()]
            except ValueError:
                raise CharacteriseError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if len(row) != len(names):
                raise CharacteriseError(f"{path}:{number}: {len(row)} columns, {len(names)} "
                                        f"expected")
            rows.append(row)
    if len(rows) < 2:
        raise CharacteriseError(f"{path}: no waveform")
    return names, numpy.array(rows)


_FATAL = re.compile(r"^(Error|ERROR)\b.*$|fatal error|simulation\(s\) aborted|"
                    r"Timestep too small|singular matrix", re.M)


def parse_output(log, path, returncode=0):
    """Values printed under each 'duq-point N' line, or an error naming the deck. Only print's
    'name = value' lines count: meas echoes its own result, padded, as it runs, which puts a
    point's measures under the point printed before it."""
    if returncode != 0:
        raise CharacteriseError(f"{path}: ngspice exited with {returncode}\n{log[-2000:]}")
    fatal = [match.group(0) for match in _FATAL.finditer(log)
             if "measure" not in match.group(0)]
    if fatal:
        raise CharacteriseError(f"{path}: ngspice error: {fatal[0]}")
    points = []
    for line in log.splitlines():
        if line.startswith("duq-point "):
            points.append({})
            continue
        match = re.match(r"^([A-Za-z_][\w()#.]*) = (\S+)\s*$", line)
        if match and points:
            try:
                points[-1][match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{path}: cannot read '{line}'") from None
    return points


def _require(values, names, path, point):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CharacteriseError(f"{path}: point {point}: measure {', '.join(missing)} failed")


def settle_guess(load_pf):
    return SETTLE_BASE_NS + SETTLE_NS_PER_PF * load_pf


def _settled(values, vout):
    first_high = values["end1"] > vout / 2
    return (abs(values["end1"] - (vout if first_high else 0)) <= SETTLED_SHARE * vout and
            abs(values["end2"] - (0 if first_high else vout)) <= SETTLED_SHARE * vout)


def _measures(cell):
    names = ["delay1", "delay2", "slew1", "slew2", "qin1", "qin2"]
    for supply in cell.supplies:
        if supply not in library.GROUNDS:
            names += [f"q{supply.lower()}{window}" for window in (1, 2)]
    return names


def timing_job(cell, corner, netlist, ports, arc, side, load_pf, slews, folder):
    """Each slew at one load, after a probe at the fastest slew that sizes window and step.

    The step follows the output's own edge, because a step sized for the long input ramps
    put 13% of error into the fastest output transitions.
    """
    vout = corner.supply(cell.pins[arc["output"]].level)
    names = _measures(cell)

    probe, last = _probe(
        folder, slews[0], settle_guess(load_pf),
        lambda slews, settles, steps: timing_deck(cell, corner, netlist, ports, arc, side,
                                                  load_pf, slews, settles, steps),
        ["end1", "end2"], lambda values: _settled(values, vout), names)
    if probe is None:
        crossed = "delay1" in last and "delay2" in last
        raise CharacteriseError(
            f"{folder}: the output of {cell.name} "
            f"{'did not settle' if crossed else 'never crossed its threshold'} within "
            f"{SETTLE_TRIES} doublings of its window")

    # the output is within 2% of its rail about 2.3 transitions after its 50% point
    edge = max(probe["delay1"], probe["delay2"]) + 3 * max(probe["slew1"], probe["slew2"])
    settles = [max(settle_guess(0), edge * 1e9)] * len(slews)
    step = _step_ps(min(probe["slew1"], probe["slew2"]) * 1e12 / STEPS_PER_EDGE)
    return _settle_each(
        folder, slews, settles, step,
        lambda slews, settles, steps: timing_deck(cell, corner, netlist, ports, arc, side,
                                                  load_pf, slews, settles, steps),
        ["end1", "end2"], lambda values: _settled(values, vout), names,
        lambda window: {"window1": window, "window2": window},
        f"the output of {cell.name} did not settle within {SETTLE_TRIES} doublings of its window")


def _probe(folder, slew, settle, make_deck, ends, settled, names):
    """One slew with its window doubled until the outputs settle: the settled point, or None
    and the last point after SETTLE_TRIES runs."""
    for attempt in range(SETTLE_TRIES):
        name = f"probe{attempt}"
        deck = make_deck([slew], [settle], [_step_ps(settle * 1000 / STEPS_PER_SETTLE)])
        points = run_ngspice(deck, folder, name)
        path = os.path.join(folder, f"{name}.sp")
        if len(points) != 1:
            raise CharacteriseError(f"{path}: {len(points)} points printed of 1")
        _require(points[0], ends, path, 0)
        if settled(points[0]):
            _require(points[0], names, path, 0)
            return points[0], points[0]
        settle *= 2
    return None, points[0]


def _settle_each(folder, slews, settles, step, make_deck, ends, settled, names, windows, failure):
    """Run every slew, doubling the window of those whose outputs have not settled, until all
    have or SETTLE_TRIES runs are spent."""
    done = [None] * len(slews)
    for attempt in range(SETTLE_TRIES):
        todo = [i for i, value in enumerate(done) if value is None]
        if not todo:
            break
        name = f"run{attempt}"
        deck = make_deck([slews[i] for i in todo], [settles[i] for i in todo],
                         [step] * len(todo))
        points = run_ngspice(deck, folder, name)
        path = os.path.join(folder, f"{name}.sp")
        if len(points) != len(todo):
            raise CharacteriseError(f"{path}: {len(points)} points printed of {len(todo)}")
        for index, values in zip(todo, points):
            _require(values, ends, path, index)
            if settled(values):
                _require(values, names, path, index)
                window = slews[index] / SLEW_SHARE + settles[index]
                done[index] = dict(values, **windows(window), step_ps=step)
            else:
                settles[index] *= 2
    if any(value is None for value in done):
        raise CharacteriseError(f"{folder}: {failure}")
    return done


def leakage_job(cell, corner, netlist, ports, folder):
    inputs = cell.inputs()
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1),
                                                                         repeat=len(inputs))]
    deck = leakage_deck(cell, corner, netlist, ports, states)
    points = run_ngspice(deck, folder, "leakage")
    path = os.path.join(folder, "leakage.sp")
    if len(points) != len(states):
        raise CharacteriseError(f"{path}: {len(points)} states printed of {len(states)}")
    found = []
    for state, values in zip(states, points):
        power = {}
        for supply in cell.supplies:
            if supply in library.GROUNDS:
                continue
            key = f"i(v{supply.lower()})"
            _require(values, [key], path, state)
            # a supply that delivers current shows a negative current in ngspice
            power[supply] = -values[key] * corner.supply(supply) * 1e12
        # gate leakage that a driver feeds into an input high is counted on the input's level;
        # the input of a shifter down is fed from a supply that the cell does not have
        for name, level in state.items():
            key = f"i(vin_{name.lower()})"
            _require(values, [key], path, state)
            if cell.pins[name].level not in power:
                continue
            volts = corner.supply(cell.pins[name].level) * level
            power[cell.pins[name].level] += -values[key] * volts * 1e12
        found.append({"state": state, "power_pw": power})
    return found


# clocked cells

def storage_nets(netlist, cell):
    """Fail unless the cell's subcircuit holds every net that stores a state."""
    subckt_ports(netlist, cell.name)
    text = open(netlist).read()
    body = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s(.*?)^\.ends", text,
                     re.M | re.I | re.S)
    if not body:
        raise CharacteriseError(f"{netlist}: the .subckt {cell.name} has no .ends")
    words = set(re.split(r"[\s=(),]+", body.group(1).lower()))
    missing = [net for storage in cell.storage for net in storage.nets if net.lower() not in words]
    if missing:
        raise CharacteriseError(f"{netlist}: {cell.name} has no net {', '.join(missing)}, which "
                                f"must hold a state")


def _clock(cell, corner):
    (clock,) = cell.inputs()
    return clock, corner.supply(cell.pins[clock].level)


def _stored(cell, corner, instance, levels, card):
    """.ic or .nodeset of an instance's storage nets, which run on the clock's supply."""
    _, vdd = _clock(cell, corner)
    values = []
    for storage in cell.storage:
        state, complement = storage.nets
        level = levels[storage.state]
        values += [f"v({instance}.{state})={vdd * level:g}",
                   f"v({instance}.{complement})={vdd * (1 - level):g}"]
    return f"{card} {' '.join(values)}"


def _instance_of(cell, ports, name, nodes):
    _instance(cell, ports)
    return f"{name} {' '.join(nodes.get(port, port) for port in ports)} {cell.name}"


def _pulse_points(base, top, start, ramp, width):
    """A pulse as two straight ramps added, whose 50% points lie width apart."""
    if width >= ramp:
        times = [(start, base), (start + ramp, top), (start + width, top),
                 (start + width + ramp, base)]
    else:
        peak = base + (top - base) * width / ramp
        times = [(start, base), (start + width, peak), (start + ramp, peak),
                 (start + width + ramp, base)]
    return f"0 {base:g} " + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in times)


def clocked_deck(cell, corner, netlist, ports, windows, load_pf, slews, settles, steps):
    """One run: each slew in turn, the clock edges of one cycle from power-up, each output
    measured in the window whose edge moves it. Every output carries the load, as the four
    phases of the divider do in use."""
    clock, vin = _clock(cell, corner)
    lines = _header(f"{cell.name} {corner.name}: clocked outputs, {load_pf:g} pF", corner,
                    netlist)
    times = [f"{LEAD_NS}n"] + [f"t{k}" for k in range(2, len(windows) + 1)]
    lines.append(".param ramp=1e-11 " + " ".join(f"{time}={k}e-9" for k, time in
                                                  enumerate(times[1:], 2)))
    lines += _supplies(cell, corner)
    pwl = ["0 0"]
    for window, time in zip(windows, times):
        low, high = (0, vin) if window["edge"] == "rise" else (vin, 0)
        pwl.append(f"{{{time}}} {low:g} {{{time}+ramp}} {high:g}")
    lines.append(f"vin {clock} 0 pwl({' '.join(pwl)})")
    for name in cell.outputs():
        lines.append(f"cload_{name} {name} 0 {load_pf:g}p")
    lines.append(_instance(cell, ports))
    lines.append(_stored(cell, corner, "xdut", windows[0]["before"], ".ic"))
    lines += [".control", "set num_threads=1"]
    for point, (slew, settle, step) in enumerate(zip(slews, settles, steps)):
        ramp = slew / SLEW_SHARE
        starts = [LEAD_NS + k * (ramp + settle) for k in range(len(windows) + 1)]
        lines.append(f"alterparam ramp={ramp:.6g}n")
        lines += [f"alterparam {time}={start:.6g}n" for time, start in
                  zip(times[1:], starts[1:])]
        lines += ["reset", f"tran {step:.4g}p {starts[-1] + 0.01:.6g}n"]
        names = []
        for window, (item, start, end) in enumerate(zip(windows, starts, starts[1:]), 1):
            for output, out_edge in item["moved"].items():
                vout = corner.supply(cell.pins[output].level)
                low, high = (SLEW_LOW, SLEW_HIGH) if out_edge == "rise" else \
                    (SLEW_HIGH, SLEW_LOW)
                tag = f"{window}_{output.lower()}"
                lines += [
                    f"meas tran delay{tag} trig v({clock}) val={vin * DELAY_SHARE:g} "
                    f"td={start:.6g}n {item['edge']}=1 targ v({output}) "
                    f"val={vout * DELAY_SHARE:g} td={start:.6g}n {out_edge}=1",
                    f"meas tran slew{tag} trig v({output}) val={vout * low:g} td={start:.6g}n "
                    f"{out_edge}=1 targ v({output}) val={vout * high:g} td={start:.6g}n "
                    f"{out_edge}=1"]
                names += [f"delay{tag}", f"slew{tag}"]
            for output in cell.outputs():
                lines.append(f"meas tran end{window}_{output.lower()} find v({output}) "
                             f"at={end:.6g}n")
                names.append(f"end{window}_{output.lower()}")
            lines.append(f"meas tran qin{window} integ i(vin) from={start:.6g}n to={end:.6g}n")
            names.append(f"qin{window}")
            for supply in cell.supplies:
                if supply not in library.GROUNDS:
                    lines.append(f"meas tran q{supply}{window} integ i(v{supply}) "
                                 f"from={start:.6g}n to={end:.6g}n")
                    names.append(f"q{supply.lower()}{window}")
        lines.append(f"echo duq-point {point}")
        lines += [f"print {name}" for name in names]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ends(cell, windows):
    return [f"end{window}_{output.lower()}" for window in range(1, len(windows) + 1)
            for output in cell.outputs()]


def _clocked_measures(cell, windows):
    names = []
    for window, item in enumerate(windows, 1):
        names += [f"{kind}{window}_{output.lower()}" for output in item["moved"]
                  for kind in ("delay", "slew")]
        names.append(f"qin{window}")
        names += [f"q{supply.lower()}{window}" for supply in cell.supplies
                  if supply not in library.GROUNDS]
    return names


def _clocked_settled(cell, corner, windows, values):
    for window, item in enumerate(windows, 1):
        for output in cell.outputs():
            vout = corner.supply(cell.pins[output].level)
            if abs(values[f"end{window}_{output.lower()}"] - vout * item["after"][output]) > \
                    SETTLED_SHARE * vout:
                return False
    return True


def clocked_job(cell, corner, netlist, ports, windows, load_pf, slews, folder):
    """Each slew at one load, after a probe at the fastest slew that sizes window and step."""
    names = _clocked_measures(cell, windows)
    delays = [name for name in names if name.startswith(("delay", "slew"))]

    probe, last = _probe(
        folder, slews[0], settle_guess(load_pf),
        lambda slews, settles, steps: clocked_deck(cell, corner, netlist, ports, windows,
                                                   load_pf, slews, settles, steps),
        _ends(cell, windows), lambda values: _clocked_settled(cell, corner, windows, values),
        names)
    if probe is None:
        crossed = all(name in last for name in delays)
        raise CharacteriseError(
            f"{folder}: the outputs of {cell.name} "
            f"{'did not settle' if crossed else 'did not all follow the clock'} within "
            f"{SETTLE_TRIES} doublings of the window")

    edge = max(probe[name] for name in delays if name.startswith("delay")) + \
        3 * max(probe[name] for name in delays if name.startswith("slew"))
    settles = [max(settle_guess(0), edge * 1e9)] * len(slews)
    step = _step_ps(min(probe[name] for name in delays if name.startswith("slew")) * 1e12 /
                    STEPS_PER_EDGE)
    return _settle_each(
        folder, slews, settles, step,
        lambda slews, settles, steps: clocked_deck(cell, corner, netlist, ports, windows,
                                                   load_pf, slews, settles, steps),
        _ends(cell, windows), lambda values: _clocked_settled(cell, corner, windows, values),
        names, lambda window: {"window": window},
        f"the outputs of {cell.name} did not settle within {SETTLE_TRIES} doublings of the window")


def pulse_races(cell, windows):
    """Each pulse of the clock from a state of the cycle that it moves an output from: the
    kind (high or low), the state before and the outputs after."""
    races = []
    for k, first in enumerate(windows):
        second = windows[(k + 1) % len(windows)]
        outputs = {name: second["after"][name] for name in cell.outputs()}
        if any(first["before"][name] != level for name, level in outputs.items()):
            races.append({"kind": "high" if first["edge"] == "rise" else "low",
                          "before": first["before"], "after": outputs})
    return races


def pulse_deck(cell, corner, netlist, ports, races, slew, widths, load_pf):
    """One run: an instance for each race, each with its own pulse width, from .ic states."""
    clock, vin = _clock(cell, corner)
    ramp = slew / SLEW_SHARE
    stop = LEAD_NS + max(widths) + ramp + PULSE_SETTLE_NS
    step = _step_ps(min(ramp, min(widths)) * 1000 / PULSE_STEPS_PER_EDGE)
    lines = _header(f"{cell.name} {corner.name}: clock pulses at slew {slew:g} ns", corner,
                    netlist)
    lines += _supplies(cell, corner)
    for k, (race, width) in enumerate(zip(races, widths)):
        nodes = {name: f"{name}_{k}" for name in cell.pins}
        base, top = (0, vin) if race["kind"] == "high" else (vin, 0)
        lines.append(f"v{clock}_{k} {clock}_{k} 0 "
                     f"pwl({_pulse_points(base, top, LEAD_NS, ramp, width)})")
        lines += [f"cload_{name}_{k} {name}_{k} 0 {load_pf:g}p" for name in cell.outputs()]
        lines.append(_instance_of(cell, ports, f"x{k}", nodes))
        lines.append(_stored(cell, corner, f"x{k}", race["before"], ".ic"))
    names = [f"end{k}_{name.lower()}" for k in range(len(races)) for name in cell.outputs()]
    lines += [".control", "set num_threads=1", f"tran {step:.4g}p {stop + 0.01:.6g}n"]
    lines += [f"meas tran end{k}_{name.lower()} find v({name}_{k}) at={stop:.6g}n"
              for k in range(len(races)) for name in cell.outputs()]
    lines += ["echo duq-point 0", *(f"print {name}" for name in names), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_works(cell, corner, races, values, path):
    """For each race, whether every output ended at its rail."""
    works = []
    for k, race in enumerate(races):
        names = [f"end{k}_{name.lower()}" for name in cell.outputs()]
        _require(values, names, path, k)
        works.append(all(
            abs(values[f"end{k}_{name.lower()}"] - corner.supply(cell.pins[name].level) * level)
            <= PULSE_SHARE * corner.supply(cell.pins[name].level)
            for name, level in race["after"].items()))
    return works


def pulse_job(cell, corner, netlist, ports, races, slew, load_pf, folder):
    """The shortest pulse of each race that still works, by bisection in a fixed number of
    steps from a width that works: the upper end of the last interval."""
    runs = 0

    def trial(widths):
        nonlocal runs
        name = f"pulse{runs}"
        runs += 1
        deck = pulse_deck(cell, corner, netlist, ports, races, slew, widths, load_pf)
        points = run_ngspice(deck, folder, name)
        path = os.path.join(folder, f"{name}.sp")
        if len(points) != 1:
            raise CharacteriseError(f"{path}: {len(points)} points printed of 1")
        return pulse_works(cell, corner, races, points[0], path)

    low = [0.0] * len(races)
    high = [slew / SLEW_SHARE + PULSE_FIRST_NS] * len(races)
    for attempt in range(PULSE_TRIES):
        works = trial(high)
        if all(works):
            break
        low = [width if not ok else before for width, ok, before in zip(high, works, low)]
        high = [width if ok else 2 * width for width, ok in zip(high, works)]
    else:
        raise CharacteriseError(f"{folder}: {cell.name} fails a clock pulse of "
                                f"{max(low):.4g} ns, after {PULSE_TRIES} widths")
    for _ in range(PULSE_STEPS):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        works = trial(middle)
        low = [a if ok else width for a, width, ok in zip(low, middle, works)]
        high = [width if ok else b for b, width, ok in zip(high, middle, works)]
    return high


def least_pulses(races, widths):
    """The least width of each kind of pulse that serves every race of that kind."""
    found = {}
    for race, width in zip(races, widths):
        found[race["kind"]] = max(found.get(race["kind"], 0.0), width)
    return found


def clocked_leakage_job(cell, corner, netlist, ports, states, folder):
    """DC power in each state, one instance a state, each held there by .nodeset."""
    clock, vin = _clock(cell, corner)
    lines = _header(f"{cell.name} {corner.name}: leakage", corner, netlist)
    supplies = [supply for supply in cell.supplies if supply not in library.GROUNDS]
    for supply in cell.supplies:
        if supply in library.GROUNDS:
            lines.append(f"v{supply} {supply} 0 0")
    for k, state in enumerate(states):
        nodes = {name: f"{name}_{k}" for name in list(cell.pins) + supplies}
        lines += [f"v{supply}_{k} {supply}_{k} 0 {corner.supply(supply):g}" for supply in supplies]
        lines.append(f"v{clock}_{k} {clock}_{k} 0 {vin * state[clock]:g}")
        lines.append(_instance_of(cell, ports, f"x{k}", nodes))
        lines.append(_stored(cell, corner, f"x{k}", state, ".nodeset"))
    lines += [".control", "set num_threads=1", "op", "echo duq-point 0"]
    for k in range(len(states)):
        lines += [f"print i(v{supply}_{k})" for supply in supplies]
        lines.append(f"print i(v{clock}_{k})")
        lines += [f"print v(x{k}.{net})" for storage in cell.storage for net in storage.nets]
    lines += ["quit", ".endc", ".end"]
    deck = "\n".join(lines) + "\n"

    points = run_ngspice(deck, folder, "leakage")
    path = os.path.join(folder, "leakage.sp")
    if len(points) != 1:
        raise CharacteriseError(f"{path}: {len(points)} points printed of 1")
    values, found = points[0], []
    for k, state in enumerate(states):
        for storage in cell.storage:
            for net, level in zip(storage.nets, (state[storage.state],
                                                 1 - state[storage.state])):
                key = f"v(x{k}.{net.lower()})"
                _require(values, [key], path, k)
                if abs(values[key] - vin * level) > HELD_SHARE * vin:
                    raise CharacteriseError(f"{path}: the operating point of state {k} has "
                                            f"{net} at {values[key]:.3g} V, not {vin * level:g} V")
        power = {}
        for supply in supplies:
            key = f"i(v{supply.lower()}_{k})"
            _require(values, [key], path, k)
            power[supply] = -values[key] * corner.supply(supply) * 1e12
        key = f"i(v{clock.lower()}_{k})"
        _require(values, [key], path, k)
        power[cell.pins[clock].level] += -values[key] * vin * state[clock] * 1e12
        pins = {name: state[name] for name in cell.pins}
        found.append({"state": pins, "power_pw": power})
    return found


def period_job(cell, corner, netlist, folder):
    """The shortest clock period at which the cell keeps dividing in continuous clocking, with
    the specification's clock ramp and unit load on every output.

    Single pulses with time to settle, as the pulse width search gives them, pass clocks that
    the ring can't follow, so the period is searched on the divider's own bench.
    """
    from duqshift import divider  # it imports this module

    if cell.name != divider.DIVIDER:
        raise CharacteriseError(f"{cell.name}: no bench finds its clock period")
    clock, vin = _clock(cell, corner)
    try:
        ramp_ps, load_ff = corner.params["ramp_ps"], corner.params["unit_load_ff"]
    except KeyError as error:
        raise CharacteriseError(f"corner {corner.name} has no {error} in params") from None
    bench = divider.Bench(_header(f"{cell.name} {corner.name}: continuous clocking", corner,
                                  netlist),
                          netlist, folder, vin, 1e-12 * ramp_ps, 1e-15 * load_ff,
                          reference=False)
    try:
        mhz, points = divider.least_period(bench)
    except divider.DividerError as error:
        raise CharacteriseError(f"{folder}: {error}") from None
    return {"clock": clock, "clk_max_mhz": mhz, "min_period_ns": round(1e3 / mhz, 9),
            "ramp_ps": ramp_ps, "load_pf": 1e-3 * load_ff,
            "points": [{"mhz": point.mhz, "passed": point.passed, "reason": point.reason}
                       for point in points]}


def characterise_clocked(cell, corner, netlist, ports, runs, jobs, index, pulse_slews):
    """Tables of a clocked cell: edge arcs, pulse widths, the clock period, leakage and the
    clock's capacitance. Each clock edge's energy is shared by the outputs that it moves."""
    slews, loads = index["slews"], index["loads"]
    storage_nets(netlist, cell)
    windows = library.cycle(cell)
    races = pulse_races(cell, windows)
    clock, vin = _clock(cell, corner)
    states = [window["after"] for window in windows]

    tasks = [(("timing", l), (clocked_job, cell, corner, netlist, ports, windows, load, slews,
                              os.path.join(runs, f"clocked_{l}")))
             for l, load in enumerate(loads)]
    tasks += [(("pulse", i), (pulse_job, cell, corner, netlist, ports, races, slew, loads[0],
                              os.path.join(runs, f"pulse_{i}")))
              for i, slew in enumerate(pulse_slews)]
    tasks.append((("leakage",), (clocked_leakage_job, cell, corner, netlist, ports, states,
                                 os.path.join(runs, "leakage"))))
    tasks.insert(0, (("period",), (period_job, cell, corner, netlist,
                                   os.path.join(runs, "period"))))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(key, pool.submit(task[0], *task[1:])) for key, task in tasks]
        results = {key: future.result() for key, future in futures}

    leakage = results[("leakage",)]
    by_state = {_state_key(entry["state"]): entry["power_pw"] for entry in leakage}
    tables = {output: {key: [[None] * len(loads) for _ in slews] for key in
                       ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
              for output in cell.outputs()}
    energy = {output: {edge: {supply: [[None] * len(loads) for _ in slews]
                              for supply in cell.supplies if supply not in library.GROUNDS}
                       for edge in ("rise", "fall")} for output in cell.outputs()}
    charges = {"rise": [], "fall": []}
    for l, load in enumerate(loads):
        for i, slew in enumerate(slews):
            values = results[("timing", l)][i]
            length = values["window"] * 1e-9
            for window, item in enumerate(windows, 1):
                final = by_state[_state_key({name: item["after"][name] for name in cell.pins})]
                supply_energy = {}
                for supply in final:
                    joules = corner.supply(supply) * -values[f"q{supply.lower()}{window}"] - \
                        final[supply] * 1e-12 * length
                    for output, out_edge in item["moved"].items():
                        vout = corner.supply(cell.pins[output].level)
                        if out_edge == "rise" and supply == cell.pins[output].level:
                            joules -= load * 1e-12 * vout ** 2
                    supply_energy[supply] = joules * 1e12 / len(item["moved"])
                for output, out_edge in item["moved"].items():
                    tag = f"{window}_{output.lower()}"
                    tables[output][f"cell_{out_edge}"][i][l] = values[f"delay{tag}"] * 1e9
                    tables[output][f"{out_edge}_transition"][i][l] = values[f"slew{tag}"] * 1e9
                    for supply, joules in supply_energy.items():
                        energy[output][out_edge][supply][i][l] = joules
                # a ramp spanning few steps integrates its charge badly
                if values["step_ps"] * STEPS_PER_RAMP <= slew / SLEW_SHARE * 1000:
                    sign = -1 if item["edge"] == "rise" else 1
                    charges[item["edge"]].append(sign * values[f"qin{window}"] / vin)

    arcs = []
    for arc in library.arcs(cell):
        output = arc["output"]
        for key, rows in tables[output].items():
            if any(value is None for row in rows for value in row):
                raise CharacteriseError(f"{cell.name}/{output}: {key} has points no run gave")
        arcs.append({"related": arc["related"], "output": output, "sense": arc["sense"],
                     "timing_type": arc["timing_type"],
                     **{key: _table(rows) for key, rows in tables[output].items()},
                     "energy_pj": {edge: {supply: _table(rows) for supply, rows in
                                          by_supply.items()}
                                   for edge, by_supply in energy[output].items()}})

    capacitance = {}
    for edge, values in charges.items():
        capacitance.update(_capacitance(edge, values, f"{cell.name}/{clock}", "clock"))

    widths = [results[("pulse", i)] for i in range(len(pulse_slews))]
    pulses = {kind: [] for kind in ("high", "low")}
    for per_race in widths:
        for kind, width in least_pulses(races, per_race).items():
            pulses[kind].append(round(width, 9))
    if not pulses["high"] or not pulses["low"]:
        raise CharacteriseError(f"{cell.name}: no clock pulse of both kinds moves an output")
    return {"arcs": arcs, "capacitance_pf": {clock: capacitance}, "leakage": leakage,
            "period": results[("period",)], "pulse_slews_ns": pulse_slews,
            "pulse_ns": {clock: {**pulses, "races": [
                {"kind": race["kind"], "before": race["before"],
                 "widths_ns": [round(per_race[k], 9) for per_race in widths]}
                for k, race in enumerate(races)]}}}


def _state_key(state):
    return tuple(sorted(state.items()))


def _table(rows):
    return [[round(value, 9) for value in row] for row in rows]


def _capacitance(edge, values, where, ramp):
    """The median of one edge's capacitances over the runs, in pF, and their range."""
    if not values:
        raise CharacteriseError(f"{where}: no run resolved the {ramp} ramp finely enough for its "
                                "charge")
    return {edge: sorted(values)[len(values) // 2] * 1e12,
            f"{edge}_range": [min(values) * 1e12, max(values) * 1e12]}


def characterise(cell_name, corner_name, netlist, work, jobs, specification):
    cell = library.cell(cell_name)
    corner = corners.corner(corner_name, specification)
    kit_liberty = corners.kit_liberty(corner)
    index = corners.kit_index(kit_liberty, cell.reference())
    slews, loads = index["slews"], index["loads"]
    ports = subckt_ports(netlist, cell.name)
    arcs = library.arcs(cell)

    runs = os.path.join(work, corner.name, cell.name)
    shutil.rmtree(runs, ignore_errors=True)
    header = {"cell": cell.name, "corner": corner.name, "netlist": netlist,
              "kit_liberty": os.path.basename(kit_liberty), "reference": cell.reference(),
              "max_capacitance_pf": index["max_capacitance"],
              "max_transition_ns": index["max_transition"],
              "delay_share": DELAY_SHARE, "slew_shares": [SLEW_LOW, SLEW_HIGH],
              "slews_ns": slews, "loads_pf": loads}
    if cell.storage:
        pulse_slews = corners.kit_pulse_index(kit_liberty, PULSE_REFERENCE)
        return {**header, "pulse_reference": PULSE_REFERENCE,
                **characterise_clocked(cell, corner, netlist, ports, runs, jobs, index,
                                       pulse_slews)}
    tasks = []
    for a, arc in enumerate(arcs):
        for s, side in enumerate(arc["sides"]):
            for l, load in enumerate(loads):
                folder = os.path.join(runs, f"{arc['related']}_{arc['output']}_{s}_{l}")
                tasks.append(((a, s, l), (timing_job, cell, corner, netlist, ports, arc, side,
                                          load, slews, folder)))
    tasks.append((("leakage",), (leakage_job, cell, corner, netlist, ports,
                                 os.path.join(runs, "leakage"))))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(key, pool.submit(task[0], *task[1:])) for key, task in tasks]
        results = {key: future.result() for key, future in futures}

    output = {**header, "arcs": [], "capacitance_pf": {}, "leakage": results[("leakage",)]}
    leakage = {_state_key(entry["state"]): entry["power_pw"] for entry in output["leakage"]}
    charges = {}
    for a, arc in enumerate(arcs):
        related, pin = arc["related"], arc["output"]
        vin = corner.supply(cell.pins[related].level)
        vout = corner.supply(cell.pins[pin].level)
        tables = {key: [[None] * len(loads) for _ in slews] for key in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        energy = {edge: {supply: [[None] * len(loads) for _ in slews]
                         for supply in cell.supplies if supply not in library.GROUNDS}
                  for edge in ("rise", "fall")}
        for i, slew in enumerate(slews):
            for l, load in enumerate(loads):
                worst = {}
                for s, side in enumerate(arc["sides"]):
                    values = results[(a, s, l)][i]
                    positive = arc["positive"][s]
                    for window in (1, 2):
                        in_edge = "rise" if window == 1 else "fall"
                        out_edge = _output_edge(in_edge, positive)
                        delay = values[f"delay{window}"] * 1e9
                        if out_edge in worst and worst[out_edge][0] >= delay:
                            continue
                        # leakage of the state that the window ends in, from its DC run,
                        # because a node still settling at the window's end would make the
                        # current there too large by the whole window's length
                        length = values[f"window{window}"] * 1e-9
                        final = leakage[_state_key({**side, related: 1 if window == 1 else 0})]
                        supply_energy = {}
                        for supply in energy[out_edge]:
                            charge = -values[f"q{supply.lower()}{window}"]
                            joules = corner.supply(supply) * charge - \
                                final[supply] * 1e-12 * length
                            if out_edge == "rise" and supply == cell.pins[pin].level:
                                joules -= load * 1e-12 * vout ** 2
                            supply_energy[supply] = joules * 1e12
                        worst[out_edge] = (delay, values[f"slew{window}"] * 1e9,
                                           supply_energy)
                    # a ramp spanning few steps integrates its charge badly
                    charges.setdefault(related, {"rise": [], "fall": []})
                    if values["step_ps"] * STEPS_PER_RAMP <= slew / SLEW_SHARE * 1000:
                        charges[related]["rise"].append(-values["qin1"] / vin)
                        charges[related]["fall"].append(values["qin2"] / vin)
                for out_edge, (delay, transition, supply_energy) in worst.items():
                    tables[f"cell_{out_edge}"][i][l] = delay
                    tables[f"{out_edge}_transition"][i][l] = transition
                    for supply, joules in supply_energy.items():
                        energy[out_edge][supply][i][l] = joules
        for key, rows in tables.items():
            if any(value is None for row in rows for value in row):
                raise CharacteriseError(f"{cell.name}/{pin}: {key} has points no run gave")
        output["arcs"].append({"related": related, "output": pin, "sense": arc["sense"],
                               **{key: _table(rows) for key, rows in tables.items()},
                               "energy_pj": {edge: {supply: _table(rows)
                                                    for supply, rows in by_supply.items()}
                                             for edge, by_supply in energy.items()}})

    for pin, edges in charges.items():
        entry = {}
        for edge, values in edges.items():
            entry.update(_capacitance(edge, values, f"{cell.name}/{pin}", "input"))
        output["capacitance_pf"][pin] = entry
    return output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--work", default="build/char/runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--specification", default=corners.SPECIFICATION)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    netlist = args.netlist or f"build/extracted/{args.cell}.spice"
    try:
        result = characterise(args.cell, args.corner, netlist, args.work, args.jobs,
                              args.specification)
    except (CharacteriseError, corners.CornerError, library.LibraryError,
            kit.KitError) as error:
        if os.path.exists(args.output):
            os.remove(args.output)
        sys.exit(f"characterise: {error}")
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        json.dump(result, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()

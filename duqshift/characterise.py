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


def _header(title, corner, netlist):
    models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    return [f"* {title}",
            f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {models}/cornerMOShv.lib mos_{corner.process}",
            f".include {os.path.abspath(netlist)}",
            f".temp {corner.temp:g}",
            ".option reltol=1e-4"]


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
    """Values printed under each 'duq-point N' line, or an error naming the deck."""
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
        match = re.match(r"^([A-Za-z_][\w()#.]*)\s+=\s+(\S+)\s*$", line)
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

    settle = settle_guess(load_pf)
    probe = None
    for attempt in range(SETTLE_TRIES):
        name = f"probe{attempt}"
        deck = timing_deck(cell, corner, netlist, ports, arc, side, load_pf, slews[:1],
                           [settle], [_step_ps(settle * 1000 / STEPS_PER_SETTLE)])
        points = run_ngspice(deck, folder, name)
        path = os.path.join(folder, f"{name}.sp")
        if len(points) != 1:
            raise CharacteriseError(f"{path}: {len(points)} points printed of 1")
        _require(points[0], ["end1", "end2"], path, 0)
        if _settled(points[0], vout):
            _require(points[0], names, path, 0)
            probe = points[0]
            break
        settle *= 2
    if probe is None:
        crossed = "delay1" in points[0] and "delay2" in points[0]
        raise CharacteriseError(
            f"{folder}: the output of {cell.name} "
            f"{'did not settle' if crossed else 'never crossed its threshold'} within "
            f"{SETTLE_TRIES} doublings of its window")

    # the output is within 2% of its rail about 2.3 transitions after its 50% point
    edge = max(probe["delay1"], probe["delay2"]) + 3 * max(probe["slew1"], probe["slew2"])
    settles = [max(settle_guess(0), edge * 1e9)] * len(slews)
    step = _step_ps(min(probe["slew1"], probe["slew2"]) * 1e12 / STEPS_PER_EDGE)
    done = [None] * len(slews)
    for attempt in range(SETTLE_TRIES):
        todo = [i for i, value in enumerate(done) if value is None]
        if not todo:
            break
        name = f"run{attempt}"
        deck = timing_deck(cell, corner, netlist, ports, arc, side, load_pf,
                           [slews[i] for i in todo], [settles[i] for i in todo],
                           [step] * len(todo))
        points = run_ngspice(deck, folder, name)
        path = os.path.join(folder, f"{name}.sp")
        if len(points) != len(todo):
            raise CharacteriseError(f"{path}: {len(points)} points printed of {len(todo)}")
        for index, values in zip(todo, points):
            _require(values, ["end1", "end2"], path, index)
            if _settled(values, vout):
                _require(values, names, path, index)
                window = slews[index] / SLEW_SHARE + settles[index]
                done[index] = dict(values, window1=window, window2=window, step_ps=step)
            else:
                settles[index] *= 2
    if any(value is None for value in done):
        raise CharacteriseError(f"{folder}: the output of {cell.name} did not settle within "
                                f"{SETTLE_TRIES} doublings of its window")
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


def _state_key(state):
    return tuple(sorted(state.items()))


def _table(rows):
    return [[round(value, 9) for value in row] for row in rows]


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

    output = {"cell": cell.name, "corner": corner.name, "netlist": netlist,
              "kit_liberty": os.path.basename(kit_liberty), "reference": cell.reference(),
              "max_capacitance_pf": index["max_capacitance"],
              "max_transition_ns": index["max_transition"],
              "delay_share": DELAY_SHARE, "slew_shares": [SLEW_LOW, SLEW_HIGH],
              "slews_ns": slews, "loads_pf": loads, "arcs": [], "capacitance_pf": {},
              "leakage": results[("leakage",)]}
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
            if not values:
                raise CharacteriseError(f"{cell.name}/{pin}: no run resolved the input ramp "
                                        "finely enough for its charge")
            entry[edge] = sorted(values)[len(values) // 2] * 1e12
            entry[f"{edge}_range"] = [min(values) * 1e12, max(values) * 1e12]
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

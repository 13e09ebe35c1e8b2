"""Toggle rate of a cell on its extracted netlist, as a command bench of signoff."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy

from duqshift import characterise, corners, library

# fixed grid; every fmax limit of the specification must be one of its points
GRID_MHZ = (tuple(range(100, 400, 100)) + tuple(range(400, 1000, 50)) +
            tuple(range(1000, 2000, 100)) + tuple(range(2000, 4000, 250)) +
            tuple(range(4000, 9001, 500)))

SETTLE_CYCLES = 8
JUDGED_CYCLES = 4
STEPS_PER_PERIOD = 40
SWING_LOW, SWING_HIGH = 0.1, 0.9
# grid points simulated by one ngspice process
POINTS_PER_RUN = 4

# shortest pulse: widths fall from half a period in steps of PULSE_STEP periods, each pulse
# followed by one period low
PULSE_STEP = 1 / 40
PULSE_COUNT = 20


class ToggleError(Exception):
    pass


@dataclass
class Point:
    mhz: float
    passed: bool
    reason: str = ""
    duty_error_pct: float = math.nan
    delay_rise_ps: float = math.nan
    delay_fall_ps: float = math.nan

    @property
    def skew_ps(self):
        return self.delay_rise_ps - self.delay_fall_ps


# waveforms

def crossings(times, values, level):
    """Linearly interpolated crossings of level, each as (time, +1 rising or -1 falling)."""
    above = values >= level
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if above[index + 1] else -1))
    return found


def first(edges, direction, after):
    for time, sense in edges:
        if sense == direction and time > after:
            return time
    return None


def span(times, values, start, end):
    inside = (times >= start) & (times <= end)
    if not inside.any():
        return values[numpy.searchsorted(times, start) - 1:][:1]
    return values[inside]


def judge(times, a, x, vin, vout, mhz, duty_limit, settle=SETTLE_CYCLES,
          judged=JUDGED_CYCLES):
    """Pass or fail of one square-wave run, with the duty error and delays of its judged cycles."""
    period = 1e-6 / mhz
    inputs = crossings(times, a, vin / 2)
    rises = [time for time, sense in inputs if sense > 0]
    if len(rises) < settle + judged + 1:
        raise ToggleError(f"{mhz:g} MHz: the input has {len(rises)} rising edges, "
                          f"{settle + judged + 1} are needed")
    outputs = crossings(times, x, vout / 2)
    duties, rise_delays, fall_delays = [], [], []
    for cycle in range(settle, settle + judged):
        start, following = rises[cycle], rises[cycle + 1]
        fall = first(inputs, -1, start)
        if fall is None or fall > following:
            raise ToggleError(f"{mhz:g} MHz: cycle {cycle} of the input has no falling edge")
        rise_out = first(outputs, 1, start)
        fall_out = first(outputs, -1, fall)
        next_out = first(outputs, 1, following)
        if rise_out is None or rise_out >= start + period:
            return Point(mhz, False, f"cycle {cycle}: X does not rise within a period")
        if fall_out is None or fall_out >= fall + period:
            return Point(mhz, False, f"cycle {cycle}: X does not fall within a period")
        if next_out is None or next_out >= following + period:
            return Point(mhz, False, f"cycle {cycle + 1}: X does not rise within a period")
        between = [edge for edge in outputs if rise_out <= edge[0] < next_out]
        if between != [(rise_out, 1), (fall_out, -1)]:
            return Point(mhz, False, f"cycle {cycle}: X has {len(between)} edges in one cycle")
        high = span(times, x, rise_out, fall_out).max()
        low = span(times, x, fall_out, next_out).min()
        if high < SWING_HIGH * vout:
            return Point(mhz, False, f"cycle {cycle}: X peaks at {100 * high / vout:.1f}%")
        if low > SWING_LOW * vout:
            return Point(mhz, False, f"cycle {cycle}: X stays above {100 * low / vout:.1f}%")
        duties.append(abs((fall_out - rise_out) / period - 0.5) * 100)
        rise_delays.append(rise_out - start)
        fall_delays.append(fall_out - fall)
    point = Point(mhz, True, "", max(duties), 1e12 * numpy.mean(rise_delays),
                  1e12 * numpy.mean(fall_delays))
    if point.duty_error_pct > duty_limit:
        point.passed = False
        point.reason = f"duty error {point.duty_error_pct:.2f} points over {duty_limit:g}"
    return point


def paired(point, lowest):
    """Fails a point whose delays moved by half a period or more from the lowest grid point's,
    because its output edges were then paired with the wrong input edge."""
    if not point.passed:
        return point
    for edge in ("rise", "fall"):
        moved = abs(getattr(point, f"delay_{edge}_ps") - getattr(lowest, f"delay_{edge}_ps"))
        if moved >= 5e5 / point.mhz:
            point.passed = False
            point.reason = f"{edge} delay moved {moved:.0f} ps from the lowest grid point"
    return point


def rate(points, grid=GRID_MHZ):
    """Highest grid point that passes together with every grid point below it."""
    judged = {point.mhz: point for point in points}
    best = 0
    for mhz in grid:
        if mhz not in judged:
            raise ToggleError(f"grid point {mhz} MHz was not judged")
        if not judged[mhz].passed:
            return best
        best = mhz
    return best


def shortest_pulse(times, a, x, vin, vout, widths):
    """Shortest width of a pulse train, longest first, such that it and every longer pulse
    took X above 90% and back below 10% before the next pulse."""
    inputs = crossings(times, a, vin / 2)
    rises = [time for time, sense in inputs if sense > 0][-len(widths):]
    if len(rises) < len(widths):
        raise ToggleError(f"the pulse train has {len(rises)} pulses, {len(widths)} expected")
    ends = rises[1:] + [times[-1]]
    shortest = None
    for width, start, end in zip(widths, rises, ends):
        inside = (times >= start) & (times <= end)
        values = x[inside]
        if not values.size:
            raise ToggleError(f"no samples during the {1e12 * width:.0f} ps pulse")
        peak = int(values.argmax())
        if values[peak] < SWING_HIGH * vout or values[peak:].min() > SWING_LOW * vout:
            break
        shortest = width
    return shortest


# decks

def _square_source(vin, period, ramp):
    return f"va A 0 pulse(0 {vin:g} {period / 2:.6g} {ramp:.6g} {ramp:.6g} " \
           f"{period / 2 - ramp:.6g} {period:.6g})"


def pulse_train(vin, period, ramp, settle=SETTLE_CYCLES):
    """PWL points: settle square cycles, then pulses of falling width; the widths."""
    points = [(0.0, 0.0)]
    start = period / 2
    for _ in range(settle):
        points += [(start, 0.0), (start + ramp, vin), (start + period / 2, vin),
                   (start + period / 2 + ramp, 0.0)]
        start += period
    widths = []
    for step in range(PULSE_COUNT):
        width = period / 2 - step * PULSE_STEP * period
        if width < ramp:
            break
        points += [(start, 0.0), (start + ramp, vin), (start + width, vin),
                   (start + width + ramp, 0.0)]
        widths.append(width)
        start += width + period
    return points, widths, start


@dataclass
class Bench:
    cell: library.Cell
    ports: list
    header: str
    netlist: str
    folder: str
    vdd: float
    vddh: float
    ramp: float
    load: float
    duty_limit: float

    def supply(self, name):
        return {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}[name]

    @property
    def vin(self):
        return self.supply(self.cell.pins["A"].level)

    @property
    def vout(self):
        return self.supply(self.cell.pins["X"].level)

    def _lines(self, title, source):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f"v{name} {name} 0 {self.supply(name):g}" for name in self.cell.supplies]
        lines += [source, f"cload X 0 {self.load:g}",
                  f"xdut {' '.join(self.ports)} {self.cell.name}",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        return lines

    def run_square(self, grid):
        """One ngspice process over several grid points; the waveforms of each."""
        period = 1e-6 / grid[0]
        lines = self._lines(f"toggle {self.cell.name}", _square_source(self.vin, period,
                                                                          self.ramp))
        files = []
        for mhz in grid:
            period = 1e-6 / mhz
            stop = period / 2 + (SETTLE_CYCLES + JUDGED_CYCLES + 2) * period
            name = f"square_{mhz}.dat"
            lines += [f"alter @va[pulse] = [ 0 {self.vin:g} {period / 2:.6g} {self.ramp:.6g} "
                      f"{self.ramp:.6g} {period / 2 - self.ramp:.6g} {period:.6g} ]",
                      f"tran {period / STEPS_PER_PERIOD:.6g} {stop:.6g} 0 "
                      f"{period / STEPS_PER_PERIOD:.6g}",
                      f"wrdata {name} v(a) v(x)", "destroy all"]
            files.append(name)
        lines += ["quit", ".endc", ".end"]
        characterise.run_ngspice("\n".join(lines) + "\n", self.folder, f"square_{grid[0]}")
        return [read_waveforms(os.path.join(self.folder, name)) for name in files]

    def run_pulses(self, mhz):
        period = 1e-6 / mhz
        points, widths, stop = pulse_train(self.vin, period, self.ramp)
        pwl = " ".join(f"{time:.6g} {volts:g}" for time, volts in points)
        lines = self._lines(f"pulses {self.cell.name}", f"va A 0 pwl({pwl})")
        lines += [f"tran {period / STEPS_PER_PERIOD:.6g} {stop:.6g} 0 "
                  f"{period / STEPS_PER_PERIOD:.6g}",
                  "wrdata pulses.dat v(a) v(x)", "quit", ".endc", ".end"]
        characterise.run_ngspice("\n".join(lines) + "\n", self.folder, "pulses")
        return read_waveforms(os.path.join(self.folder, "pulses.dat")), widths


def read_waveforms(path):
    """Time, v(a) and v(x) from wrdata with one scale and vector names."""
    try:
        _, data = characterise.read_wrdata(path, ["time", "v(a)", "v(x)"])
    except characterise.CharacteriseError as error:
        raise ToggleError(str(error)) from None
    return data[:, 0], data[:, 1], data[:, 2]


# the specification

def duty_limit(specification, row=None, cell=None):
    """The max of the duty row, named or found by its figure."""
    rows = _rows(specification)
    for entry in rows:
        if (row and entry.get("name") == row) or \
                (not row and entry.get("figure") == f"toggle_{cell}.duty_error_pct"):
            if "max" not in entry:
                raise ToggleError(f"{specification}: row {entry.get('name')} has no max")
            return float(entry["max"])
    raise ToggleError(f"{specification}: no duty row " + (row or f"for toggle_{cell}"))


def off_grid(rows, grid, takes):
    """(row name, limit) of each non-zero min or max off the grid, among the rows whose figure
    takes() accepts."""
    return [(entry.get("name"), entry[key]) for entry in rows if takes(entry.get("figure", ""))
            for key in ("min", "max") if key in entry and entry[key] != 0
            and entry[key] not in grid]


def check_grid(specification):
    """Every fmax limit of the specification must lie on the grid."""
    for name, limit in off_grid(_rows(specification), GRID_MHZ,
                                lambda figure: figure.startswith("toggle_")
                                and figure.endswith(".fmax_mhz")):
        raise ToggleError(f"{specification}: row {name}: {limit} MHz is not on the grid")


def _rows(specification):
    try:
        return corners.read_specification(specification).get("spec", [])
    except corners.CornerError as error:
        raise ToggleError(str(error)) from None


# the bench

def scan(bench, log):
    """Grid points from the bottom up, to the first that fails."""
    points = []
    lowest = None
    for first in range(0, len(GRID_MHZ), POINTS_PER_RUN):
        grid = GRID_MHZ[first:first + POINTS_PER_RUN]
        for mhz, waves in zip(grid, bench.run_square(grid)):
            point = judge(*waves, bench.vin, bench.vout, mhz, bench.duty_limit)
            lowest = lowest or point
            point = paired(point, lowest)
            points.append(point)
            print(f"{mhz:6g} MHz {'pass' if point.passed else 'fail'} "
                  f"duty {point.duty_error_pct:.2f} rise {point.delay_rise_ps:.1f} "
                  f"fall {point.delay_fall_ps:.1f} {point.reason}", file=log, flush=True)
            if not point.passed:
                return points
    return points


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise ToggleError(f"{name} is not set")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--duty-row", help="the duty row, default the cell's own")
    parser.add_argument("--specification", default=corners.SPECIFICATION)
    args = parser.parse_args()
    try:
        check_grid(args.specification)
        if args.cell in library.CELLS:
            cell = library.cell(args.cell)
        else:
            cell = library.kit_cell(args.cell)
        limit = duty_limit(args.specification, args.duty_row, args.cell)
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        bench = Bench(cell, characterise.subckt_ports(netlist, cell.name),
                      os.path.abspath(environment("SIGNOFF_HEADER")), os.path.abspath(netlist),
                      folder, float(environment("SIGNOFF_VDD")),
                      float(environment("SIGNOFF_VDDH")),
                      1e-12 * float(environment("SIGNOFF_RAMP_PS")),
                      1e-15 * float(environment("SIGNOFF_UNIT_LOAD_FF")) * cell.drive, limit)
        with open(os.path.join(folder, "grid.txt"), "w") as log:
            points = scan(bench, log)
            fmax = rate(points)
            print(f"fmax_mhz = {fmax:g}")
            if fmax == 0:
                sys.exit(f"toggle: {cell.name} fails at {GRID_MHZ[0]} MHz: {points[0].reason}")
            at = next(point for point in points if point.mhz == fmax)
            waves, widths = bench.run_pulses(fmax)
            shortest = shortest_pulse(*waves, bench.vin, bench.vout, widths)
            if shortest is None:
                raise ToggleError(f"at {fmax:g} MHz even the half-period pulse was lost")
            print(f"duty_error_pct = {at.duty_error_pct:.3f}")
            print(f"delay_rise_ps = {at.delay_rise_ps:.2f}")
            print(f"delay_fall_ps = {at.delay_fall_ps:.2f}")
            print(f"skew_ps = {at.skew_ps:.2f}")
            print(f"min_pulse_ps = {1e12 * shortest:.1f}")
    except (ToggleError, characterise.CharacteriseError, library.LibraryError,
            ValueError) as error:
        sys.exit(f"toggle: {error}")


if __name__ == "__main__":
    main()

"""Highest CLK at which duq_div2q_1, and sg13g2_dfrbp_1 as a divider by two, divide correctly."""

import argparse
import os
import sys
from dataclasses import dataclass

from duqshift import characterise, corners, quad, toggle

DIVIDER = quad.DIVIDER
REFERENCE = "sg13g2_dfrbp_1"
GRID_MHZ = tuple(range(1000, 12001, 500))
# the Liberty's min_period, scanned from the bottom up to the first point that fails
PERIOD_GRID_MHZ = tuple(range(100, 12001, 100))

SETTLE_CYCLES = 8
JUDGED_CYCLES = 8
STEPS_PER_PERIOD = 40
POINTS_PER_RUN = 4
SWING_LOW, SWING_HIGH = toggle.SWING_LOW, toggle.SWING_HIGH

# outputs with the CLK edge that each follows
DIVIDER_OUTPUTS = {"q0": 1, "q90": -1, "q180": 1, "q270": -1}
REFERENCE_OUTPUTS = {"reference_q": 1, "reference_q_n": 1}
ORDER = ("q0", "q90", "q180", "q270")


def columns(reference=True):
    names = list(DIVIDER_OUTPUTS) + (list(REFERENCE_OUTPUTS) if reference else [])
    return ["time", "v(clk)"] + [f"v({name})" for name in names]


COLUMNS = columns()


class DividerError(Exception):
    pass


@dataclass
class Point:
    mhz: float
    passed: bool
    reason: str = ""


def _edge_name(sense):
    return "rising" if sense > 0 else "falling"


def quiet_delay(edges, tick, period):
    """The delay after a CLK edge that lies furthest from every output edge, modulo the period.

    Windows between CLK edges shifted by it never cut through an output edge, so an output whose
    delay nears a period is not counted twice in one window and never in the next.
    """
    phases = sorted(((time - tick) / period) % 1 for time in edges)
    gaps = [(after - before, before) for before, after in zip(phases, phases[1:])]
    gaps.append((phases[0] + 1 - phases[-1], phases[-1]))
    width, before = max(gaps)
    return ((before + width / 2) % 1) * period


def judge(times, clock, outputs, vdd, mhz, order=None, settle=SETTLE_CYCLES,
          judged=JUDGED_CYCLES):
    """Pass or fail of one circuit at one grid point; outputs maps a name to its wave and the
    sense of the CLK edge that it follows."""
    level = vdd / 2
    clock_edges = toggle.crossings(times, clock, level)
    rises, spans = {}, []
    for name, (wave, sense) in outputs.items():
        ticks = [time for time, edge in clock_edges if edge == sense]
        if len(ticks) < settle + judged + 1:
            raise DividerError(f"{mhz:g} MHz: CLK has {len(ticks)} {_edge_name(sense)} edges, "
                               f"{settle + judged + 1} are needed")
        edges = toggle.crossings(times, wave, level)
        begin, end = ticks[settle], ticks[settle + judged]
        judged_edges = [edge for edge in edges if begin <= edge[0] < end]
        if not judged_edges:
            return Point(mhz, False, f"{name} does not switch in the judged cycles")
        shift = quiet_delay([time for time, _ in judged_edges], ticks[0], 1e-6 / mhz)
        for cycle in range(settle, settle + judged):
            start, stop = ticks[cycle] + shift, ticks[cycle + 1] + shift
            inside = [edge for edge in edges if start <= edge[0] < stop]
            if len(inside) != 1:
                return Point(mhz, False, f"{name} has {len(inside)} edges in the CLK period "
                                         f"from {1e12 * start:.1f} ps")
        for time, edge in judged_edges:
            following = toggle.first(edges, -edge, time)
            values = toggle.span(times, wave, time, times[-1] if following is None else following)
            if edge > 0 and values.max() < SWING_HIGH * vdd:
                return Point(mhz, False, f"{name} peaks at {100 * values.max() / vdd:.1f}% "
                                         f"after {1e12 * time:.1f} ps")
            if edge < 0 and values.min() > SWING_LOW * vdd:
                return Point(mhz, False, f"{name} stays above {100 * values.min() / vdd:.1f}% "
                                         f"after {1e12 * time:.1f} ps")
        rises[name] = [time for time, edge in edges if edge > 0]
        spans.append((begin, end))
    if order:
        # Q90 and Q270 are judged half a period after Q0 and Q180, so the order is taken where
        # the judged cycles of all four overlap
        begin, end = max(span[0] for span in spans), min(span[1] for span in spans)
        sequence = sorted((time, name) for name in order for time in rises[name]
                          if begin <= time < end)
        names = [name for _, name in sequence]
        for before, after in zip(names, names[1:]):
            if order.index(after) != (order.index(before) + 1) % len(order):
                return Point(mhz, False, f"the outputs rise in the order {' '.join(names)}")
    return Point(mhz, True)


def clock_edge(ramp, period):
    return min(ramp, period / 4)


def read_waveforms(path, expected=COLUMNS):
    try:
        _, data = characterise.read_wrdata(path, expected)
    except characterise.CharacteriseError as error:
        raise DividerError(str(error)) from None
    return data[:, 0], {name[2:-1]: data[:, index] for index, name in enumerate(expected[1:], 1)}


@dataclass
class Bench:
    preamble: list  # lines that bring in the models and the netlist
    netlist: str
    folder: str
    vdd: float
    ramp: float
    load: float
    reference: bool = True

    def deck(self, grid):
        divider = characterise.subckt_ports(self.netlist, DIVIDER)
        period = 1e-6 / grid[0]
        title = f"{DIVIDER} and {REFERENCE} as dividers by two" if self.reference else \
            f"{DIVIDER} as a divider by two"
        lines = [f"* div2q_fmax: {title}", *self.preamble,
                 f"vvdd VDD 0 {self.vdd:g}", "vvss VSS 0 0",
                 quad.clock_source(self.vdd, period, clock_edge(self.ramp, period)),
                 quad.instance("xdut", DIVIDER, divider,
                               {"CLK": "CLK", "Q0": "Q0", "Q90": "Q90", "Q180": "Q180",
                                "Q270": "Q270", "VDD": "VDD", "VSS": "VSS"})]
        if self.reference:
            lines.append(quad.instance(
                "xreference", REFERENCE, characterise.subckt_ports(self.netlist, REFERENCE),
                {"CLK": "CLK", "D": "REFERENCE_Q_N", "Q": "REFERENCE_Q", "Q_N": "REFERENCE_Q_N",
                 "RESET_B": "VDD", "VDD": "VDD", "VSS": "VSS"}))
        for name in columns(self.reference)[2:]:
            lines.append(f"cload_{name[2:-1]} {name[2:-1].upper()} 0 {self.load:g}")
        lines += [quad.start_state(self.vdd), ".control", "set num_threads=1",
                  "set wr_singlescale", "set wr_vecnames"]
        for mhz in grid:
            period = 1e-6 / mhz
            edge = clock_edge(self.ramp, period)
            stop = period / 2 + (SETTLE_CYCLES + JUDGED_CYCLES + 3) * period
            lines += [f"alter @vclk[pulse] = [ 0 {self.vdd:g} {period / 2:.6g} {edge:.6g} "
                      f"{edge:.6g} {period / 2 - edge:.6g} {period:.6g} ]",
                      f"tran {period / STEPS_PER_PERIOD:.6g} {stop:.6g} 0 "
                      f"{period / STEPS_PER_PERIOD:.6g}",
                      f"wrdata divider_{mhz}.dat {' '.join(columns(self.reference)[1:])}",
                      "destroy all"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, grid):
        """One ngspice process over several grid points; the points of both circuits at each,
        the reference's None where it is left out."""
        name = f"divider_{grid[0]}"
        characterise.run_ngspice(self.deck(grid), self.folder, name)
        quad.check_start(os.path.join(self.folder, f"{name}.log"))
        found = []
        for mhz in grid:
            path = os.path.join(self.folder, f"divider_{mhz}.dat")
            times, waves = read_waveforms(path, columns(self.reference))
            try:
                ours = judge(times, waves["clk"], {name: (waves[name], sense) for name, sense
                                                   in DIVIDER_OUTPUTS.items()},
                             self.vdd, mhz, ORDER)
                theirs = judge(times, waves["clk"], {name: (waves[name], sense) for name, sense
                                                     in REFERENCE_OUTPUTS.items()},
                               self.vdd, mhz) if self.reference else None
            except DividerError as error:
                raise DividerError(f"{path}: {error}") from None
            found.append((ours, theirs))
        return found


def check_grid(specification):
    """Every limit of a div2q_fmax row must lie on the grid."""
    try:
        rows = corners.read_specification(specification).get("spec", [])
    except corners.CornerError as error:
        raise DividerError(str(error)) from None
    for name, limit in toggle.off_grid(rows, GRID_MHZ,
                                       lambda figure: figure.startswith("div2q_fmax.")):
        raise DividerError(f"{specification}: row {name}: {limit} MHz is not on the grid")


def scan(bench, log, grid=GRID_MHZ):
    """Grid points from the bottom up, until every circuit of the bench has failed one."""
    divider, reference = [], []
    for first in range(0, len(grid), POINTS_PER_RUN):
        for ours, theirs in bench.run(grid[first:first + POINTS_PER_RUN]):
            divider.append(ours)
            if theirs is not None:
                reference.append(theirs)
            for circuit, point in ((DIVIDER, ours), (REFERENCE, theirs)):
                if point is not None:
                    print(f"{point.mhz:6g} MHz {circuit} {'pass' if point.passed else 'fail'} "
                          f"{point.reason}", file=log, flush=True)
        if not all(point.passed for point in divider) and \
                not (bench.reference and all(point.passed for point in reference)):
            break
    return divider, reference


def least_period(bench):
    """The highest CLK of PERIOD_GRID_MHZ at which the divider alone divides, together with
    every point below it, and the points judged."""
    os.makedirs(bench.folder, exist_ok=True)
    with open(os.path.join(bench.folder, "grid.txt"), "w") as log:
        points, _ = scan(bench, log, PERIOD_GRID_MHZ)
    mhz = toggle.rate(points, PERIOD_GRID_MHZ)
    if mhz == 0:
        raise DividerError(f"{DIVIDER} fails at {PERIOD_GRID_MHZ[0]} MHz: {points[0].reason}")
    return mhz, points


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--specification", default=corners.SPECIFICATION)
    args = parser.parse_args(arguments)
    try:
        check_grid(args.specification)
        folder = toggle.environment("SIGNOFF_DIR")
        netlist = os.path.abspath(toggle.environment("SIGNOFF_NETLIST"))
        header = os.path.abspath(toggle.environment("SIGNOFF_HEADER"))
        bench = Bench([f".include {header}", f".include {netlist}"], netlist, folder,
                      float(toggle.environment("SIGNOFF_VDD")),
                      1e-12 * float(toggle.environment("SIGNOFF_RAMP_PS")),
                      1e-15 * float(toggle.environment("SIGNOFF_UNIT_LOAD_FF")))
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "grid.txt"), "w") as log:
            divider, reference = scan(bench, log)
        rates = {DIVIDER: toggle.rate(divider, GRID_MHZ),
                 REFERENCE: toggle.rate(reference, GRID_MHZ)}
    except (DividerError, quad.QuadError, toggle.ToggleError, characterise.CharacteriseError,
            ValueError) as error:
        sys.exit(f"div2q_fmax: {error}")
    print(f"clk_max_mhz = {rates[DIVIDER]:g}")
    print(f"reference_clk_max_mhz = {rates[REFERENCE]:g}")
    failed = [(name, points[0].reason) for name, points in
              ((DIVIDER, divider), (REFERENCE, reference)) if rates[name] == 0]
    if failed:
        sys.exit("div2q_fmax: " + "; ".join(f"{name} fails at {GRID_MHZ[0]} MHz: {reason}"
                                            for name, reason in failed))


if __name__ == "__main__":
    main()

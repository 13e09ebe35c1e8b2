"""Quadrature phases of duq_div2q_1 through four duq_nor25_1, as a command bench of signoff."""

import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy

from duqshift import characterise, library, toggle

DIVIDER = "duq_div2q_1"
NOR = "duq_nor25_1"
OUTPUTS = ("q0", "q90", "q180", "q270")
PHASES = ("ph0", "ph1", "ph2", "ph3")
# the two outputs of each latch, which switch on the same CLK edge
PAIRS = {"a": ("q0", "q180"), "b": ("q90", "q270")}
# power-up state of the ring, every state at 0 as its Liberty and Verilog take it
START = {net: level for storage in library.cell(DIVIDER).storage
         for net, level in zip(storage.nets, (0, 1))}

# counts of output periods
SETTLE_PERIODS = 4
JUDGED_PERIODS = 4
STEPS_PER_PERIOD = 200
SWING_LOW, SWING_HIGH = toggle.SWING_LOW, toggle.SWING_HIGH

# CLK from a kit buffer: its wire, and the trim of its source to 50% duty at the pin
WIRE = 5e-15
TRIM_CLOCKS = 12
TRIM_JUDGED = 6
TRIM_RUNS = 4
TRIM_TOLERANCE = 0.05e-12


class QuadError(Exception):
    pass


def nor_inputs(k):
    """The NOR inputs of phase k: the one whose rise ends it and the one whose fall starts it."""
    return OUTPUTS[(k + 1) % 4], OUTPUTS[(k + 2) % 4]


def farthest(values, target):
    return max(values, key=lambda value: abs(value - target))


@dataclass
class Phases:
    position_deg: list
    spacing_deg: list
    width_pct: list
    gap_ps: list
    names: tuple = PHASES

    @property
    def phase_error_deg(self):
        return max(abs(spacing - 90) for spacing in self.spacing_deg)

    @property
    def width_error_pct(self):
        return max(abs(width - 25) for width in self.width_pct)

    @property
    def gap_min_ps(self):
        return min(self.gap_ps)

    def phase_lines(self, k):
        name = self.names[k]
        return [f"{name}_position_deg = {self.position_deg[k]:.3f}",
                f"{name}_spacing_deg = {self.spacing_deg[k]:.3f}",
                f"{name}_width_pct = {self.width_pct[k]:.3f}",
                f"{name}_gap_ps = {self.gap_ps[k]:.2f}"]

    def worst_lines(self):
        return [f"phase_error_deg = {self.phase_error_deg:.3f}",
                f"width_error_pct = {self.width_error_pct:.3f}",
                f"gap_min_ps = {self.gap_min_ps:.2f}"]

    def figures(self):
        return [line for k in range(4) for line in self.phase_lines(k)] + self.worst_lines()


@dataclass
class Quad(Phases):
    nor_d_ps: list = field(default_factory=list)
    skew_ps: dict = field(default_factory=dict)

    def figures(self):
        lines = []
        for k, name in enumerate(self.names):
            lines += self.phase_lines(k) + [f"{name}_nor_d_ps = {self.nor_d_ps[k]:.2f}"]
        lines += [f"pair_{pair}_skew_ps = {self.skew_ps[pair]:.2f}" for pair in PAIRS]
        return lines + [f"nor_d_ps = {min(self.nor_d_ps):.2f}"] + self.worst_lines()


# waveforms

def _last(edges, direction, before):
    found = None
    for time, sense in edges:
        if time >= before:
            break
        if sense == direction:
            found = time
    return found


def _senses(edges):
    return " ".join("rise" if sense > 0 else "fall" for _, sense in edges) or "none"


def _high(times, wave, name, start, end, top, where, rail="VDD"):
    peak = toggle.span(times, wave, start, end).max()
    if peak < SWING_HIGH * top:
        raise QuadError(f"{name} peaks at {100 * peak / top:.1f}% of {rail} {where}")


def _low(times, wave, name, start, end, top, where, rail="VDD"):
    bottom = toggle.span(times, wave, start, end).min()
    if bottom > SWING_LOW * top:
        raise QuadError(f"{name} stays above {100 * bottom / top:.1f}% of {rail} {where}")


def _delay(edges, direction, name, before, period, phase, where):
    """Time from the last edge of an input before an edge of the phase that it causes."""
    cause = _last(edges, direction, before)
    if cause is None or before - cause > period / 4:
        raise QuadError(f"{phase} switches {where} without a {'rise' if direction > 0 else 'fall'}"
                        f" of {name} in the 90 degrees before")
    return before - cause


def phase_edges(times, waves, names, top, period, start, settle, judged, rail="VDD"):
    """The rise and fall of each phase in each judged period, at mid-swing, with the next rise
    of the first phase as a fifth rise; the judged periods follow settle output periods."""
    edges = {name: toggle.crossings(times, waves[name], top / 2) for name in names}
    first = names[0]
    begin = start + settle * period
    anchors = [time for time, sense in edges[first] if sense > 0 and time >= begin]
    if len(anchors) < judged + 1:
        peak = toggle.span(times, waves[first], begin, times[-1]).max()
        raise QuadError(f"{first} rises {len(anchors)} times after {settle} settling periods, "
                        f"{judged + 1} are needed; it peaks at {100 * peak / top:.1f}% of "
                        f"{rail} there")
    anchors = anchors[:judged + 1]
    for n in range(judged):
        step = anchors[n + 1] - anchors[n]
        if abs(step - period) > period / 8:
            raise QuadError(f"period {n}: {first} rises again after {1e12 * step:.1f} ps, "
                            f"not {1e12 * period:.1f} ps")

    # each phase once a period, from an eighth of a period before its ideal rise
    rises = numpy.zeros((judged, 5))
    falls = numpy.zeros((judged, 4))
    for n in range(judged):
        for k, name in enumerate(names):
            early = anchors[n] + (k / 4 - 1 / 8) * period
            inside = [edge for edge in edges[name] if early <= edge[0] < early + period]
            if [sense for _, sense in inside] != [1, -1]:
                raise QuadError(f"{name} has the edges '{_senses(inside)}' in period {n}, "
                                f"where one rise and then one fall belong")
            rise, fall = inside[0][0], inside[1][0]
            where = f"in period {n}"
            _high(times, waves[name], name, rise, fall, top, where, rail)
            _low(times, waves[name], name, fall, rise + period, top, where, rail)
            rises[n, k], falls[n, k] = rise, fall
        rises[n, 4] = anchors[n + 1]
    return rises, falls


def phase_figures(rises, falls, period, names=PHASES):
    spacing = 360 * (rises[:, 1:] - rises[:, :4]) / period
    width = 100 * (falls - rises[:, :4]) / period
    gap = 1e12 * (rises[:, 1:] - falls)
    position = 360 * (rises[:, :4] - rises[:, :1]) / period
    return Phases(position_deg=list(position.mean(axis=0)),
                  spacing_deg=[farthest(spacing[:, k], 90) for k in range(4)],
                  width_pct=[farthest(width[:, k], 25) for k in range(4)],
                  gap_ps=list(gap.min(axis=0)), names=names)


def measure(times, waves, vdd, period, start, settle=SETTLE_PERIODS, judged=JUDGED_PERIODS):
    """The figures of the judged periods that follow settle output periods from start."""
    rises, falls = phase_edges(times, waves, PHASES, vdd, period, start, settle, judged)
    edges = {name: toggle.crossings(times, waves[name], vdd / 2) for name in OUTPUTS}

    # the NOR's d: the delay of its rise less that of its fall
    nor_d = numpy.zeros((judged, 4))
    for n in range(judged):
        for k, name in enumerate(PHASES):
            ends, starts = nor_inputs(k)
            where = f"in period {n}"
            rise_delay = _delay(edges[starts], -1, starts, rises[n, k], period, name, where)
            fall_delay = _delay(edges[ends], 1, ends, falls[n, k], period, name, where)
            nor_d[n, k] = rise_delay - fall_delay

    # the latch outputs, each once a period
    window = (rises[0, 0] - period / 8, rises[judged - 1, 4] - period / 8)
    for name in OUTPUTS:
        inside = [edge for edge in edges[name] if window[0] <= edge[0] < window[1]]
        senses = [sense for _, sense in inside]
        if senses.count(1) != judged or senses.count(-1) != judged:
            raise QuadError(f"{name} has {senses.count(1)} rising and {senses.count(-1)} falling "
                            f"edges in the judged periods, {judged} of each expected")
        for time, sense in inside:
            following = toggle.first(edges[name], -sense, time)
            if following is None:
                raise QuadError(f"{name} does not switch again after {1e12 * time:.1f} ps")
            check = _high if sense > 0 else _low
            check(times, waves[name], name, time, following, vdd, f"after {1e12 * time:.1f} ps")
    skew = {}
    for pair, members in PAIRS.items():
        values = []
        for rising, falling in (members, members[::-1]):
            falls_of_other = [time for time, sense in edges[falling] if sense < 0]
            for time, sense in edges[rising]:
                if sense < 0 or not window[0] <= time < window[1]:
                    continue
                nearest = min(falls_of_other, key=lambda other: abs(other - time), default=None)
                if nearest is None or abs(nearest - time) > period / 8:
                    raise QuadError(f"{falling} does not fall within 45 degrees of the rise of "
                                    f"{rising} at {1e12 * time:.1f} ps")
                values.append(1e12 * (time - nearest))
        skew[pair] = max(values, key=abs)

    phases = phase_figures(rises, falls, period)
    return Quad(**vars(phases), nor_d_ps=list(1e12 * nor_d.min(axis=0)), skew_ps=skew)


def clock_figures(times, clock, vdd, period, begin, count):
    """Duty at mid-swing, and 20 to 80% rise and fall times, over count clock periods from the
    first rise after begin."""
    mid = toggle.crossings(times, clock, vdd / 2)
    rises = [time for time, sense in mid if sense > 0 and time >= begin]
    if len(rises) < count + 1:
        raise QuadError(f"CLK rises {len(rises)} times after {1e12 * begin:.1f} ps, "
                        f"{count + 1} are needed")
    highs, rise_times, fall_times = [], [], []
    low_edges = toggle.crossings(times, clock, 0.2 * vdd)
    high_edges = toggle.crossings(times, clock, 0.8 * vdd)
    for rise, following in zip(rises[:count], rises[1:count + 1]):
        if abs(following - rise - period) > period / 8:
            raise QuadError(f"CLK rises at {1e12 * rise:.1f} ps and again after "
                            f"{1e12 * (following - rise):.1f} ps, not {1e12 * period:.1f} ps")
        fall = toggle.first(mid, -1, rise)
        highs.append(fall - rise)
        rise_times.append(_slew(low_edges, high_edges, 1, rise, period))
        fall_times.append(_slew(high_edges, low_edges, -1, fall, period))
    return (100 * numpy.mean(highs) / period, 1e12 * numpy.mean(rise_times),
            1e12 * numpy.mean(fall_times))


def _slew(before_edges, after_edges, sense, mid, period):
    """The time between the crossings of the two levels that bracket one mid-swing edge."""
    begin = [time for time, direction in before_edges
             if direction == sense and mid - period / 4 < time <= mid]
    end = [time for time, direction in after_edges
           if direction == sense and mid <= time < mid + period / 4]
    if not begin or not end:
        raise QuadError(f"the CLK edge at {1e12 * mid:.1f} ps does not cross 20 and 80% of VDD "
                        f"within a quarter period")
    return end[0] - begin[-1]


def read_waveforms(path, names=OUTPUTS + PHASES):
    """Time and the named waves from wrdata with one scale and vector names."""
    columns = ["time"] + [f"v({name})" for name in names]
    try:
        _, data = characterise.read_wrdata(path, columns)
    except characterise.CharacteriseError as error:
        raise QuadError(str(error)) from None
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names, 1)}


# the deck

def instance(name, cell, ports, nets):
    """An instance line with the subcircuit's port order."""
    if sorted(port.upper() for port in ports) != sorted(nets):
        raise QuadError(f"{cell} has the ports {' '.join(ports)}, expected "
                        f"{' '.join(sorted(nets))}")
    return f"{name} {' '.join(nets[port.upper()] for port in ports)} {cell}"


def clock_source(vdd, clock_period, ramp, node="CLK", trim=0.0):
    """A square wave whose high time at mid-swing is half the period plus trim."""
    top = clock_period / 2 - ramp + trim
    if top <= 0 or clock_period - top - 2 * ramp <= 0:
        raise QuadError(f"a {1e12 * clock_period:.1f} ps clock has no flat top with "
                        f"{1e12 * ramp:.1f} ps edges")
    return (f"vclk {node} 0 pulse(0 {vdd:g} {clock_period / 2:.6g} {ramp:.6g} {ramp:.6g} "
            f"{top:.6g} {clock_period:.6g})")


def start_state(vdd, instance_name="xdut"):
    return ".ic " + " ".join(f"v({instance_name}.{net})={vdd * level:g}"
                             for net, level in START.items())


@dataclass
class Bench:
    header: str
    netlist: str
    folder: str
    vdd: float
    clock_mhz: float
    ramp: float
    load: float
    # a kit buffer between the source and CLK, with WIRE on CLK
    driver: str = None
    trim: float = 0.0

    name = "quad"

    @property
    def period(self):
        return 2e-6 / self.clock_mhz

    @property
    def start(self):
        """The first rise of CLK."""
        return self.period / 4

    @property
    def step(self):
        return self.period / STEPS_PER_PERIOD

    def clock_lines(self):
        if self.driver is None:
            return [clock_source(self.vdd, self.period / 2, self.ramp)]
        ports = characterise.subckt_ports(self.netlist, self.driver)
        return [clock_source(self.vdd, self.period / 2, self.ramp, "CLKIN", self.trim),
                instance("xclk", self.driver, ports,
                         {"A": "CLKIN", "X": "CLK", "VDD": "VDD", "VSS": "VSS"}),
                f"cwire CLK 0 {WIRE:g}"]

    def divider_lines(self):
        ports = characterise.subckt_ports(self.netlist, DIVIDER)
        return [instance("xdut", DIVIDER, ports,
                         {"CLK": "CLK", "Q0": "Q0", "Q90": "Q90", "Q180": "Q180",
                          "Q270": "Q270", "VDD": "VDD", "VSS": "VSS"})]

    def stage_lines(self):
        nor = characterise.subckt_ports(self.netlist, NOR)
        lines = []
        for k, phase in enumerate(PHASES):
            ends, starts = nor_inputs(k)
            lines += [instance(f"xnor{k}", NOR, nor,
                               {"A": ends.upper(), "B": starts.upper(), "Y": phase.upper(),
                                "VDD": "VDD", "VSS": "VSS"})]
            lines += self.phase_load(k, phase.upper())
        return lines

    def phase_load(self, k, net):
        return [f"cload{k} {net} 0 {self.load:g}"]

    def supply_lines(self):
        return [f"vvdd VDD 0 {self.vdd:g}", "vvss VSS 0 0"]

    @property
    def probes(self):
        return OUTPUTS + PHASES + (("clk",) if self.driver else ())

    def title(self):
        return f"* {self.name}: {DIVIDER} and four {NOR} at {self.clock_mhz:g} MHz"

    def circuit_lines(self, title):
        """Title, includes, supplies, the clock and the divider, which every deck holds."""
        return ([title, f".include {self.header}", f".include {self.netlist}"]
                + self.supply_lines() + self.clock_lines() + self.divider_lines())

    def control_lines(self, stop, data, probes):
        """The start state of the ring and a transient at the bench's step into data.

        The trim run takes the step of the full run, so that both see the same edges."""
        return [start_state(self.vdd), ".control", "set num_threads=1", "set wr_singlescale",
                "set wr_vecnames", f"tran {self.step:.6g} {stop:.6g} 0 {self.step:.6g}",
                f"wrdata {data} " + " ".join(f"v({name})" for name in probes),
                "quit", ".endc", ".end"]

    def deck(self):
        stop = self.start + (SETTLE_PERIODS + JUDGED_PERIODS + 2) * self.period
        lines = self.circuit_lines(self.title()) + self.stage_lines()
        lines += self.control_lines(stop, f"{self.name}.dat", self.probes)
        return "\n".join(lines) + "\n"

    def trim_deck(self):
        """The driver and the divider alone, whose CLK pin sees the whole load of CLK."""
        stop = self.start + (TRIM_CLOCKS + 1) * self.period / 2
        lines = self.circuit_lines(f"* {self.name}: {self.driver} into CLK of {DIVIDER}, trim "
                                   f"{1e12 * self.trim:.3f} ps")
        lines += self.control_lines(stop, "trim.dat", ("clk",))
        return "\n".join(lines) + "\n"

    def clock_duty(self, times, clock, judged):
        clock_period = self.period / 2
        begin = self.start + (TRIM_CLOCKS - judged - 1) * clock_period
        return clock_figures(times, clock, self.vdd, clock_period, begin, judged)

    def trim_source(self):
        """Move the source's high time until CLK is high for half the period at mid-swing."""
        clock_period = self.period / 2
        for _ in range(TRIM_RUNS):
            characterise.run_ngspice(self.trim_deck(), self.folder, "trim")
            times, waves = read_waveforms(os.path.join(self.folder, "trim.dat"), ("clk",))
            duty, _, _ = self.clock_duty(times, waves["clk"], TRIM_JUDGED)
            error = (duty / 100 - 0.5) * clock_period
            if abs(error) <= TRIM_TOLERANCE:
                return self.trim
            self.trim -= error
        raise QuadError(f"CLK from {self.driver} is still {1e12 * error:+.3f} ps off half the "
                        f"period after {TRIM_RUNS} runs")

    def measure(self, times, waves):
        return measure(times, waves, self.vdd, self.period, self.start, SETTLE_PERIODS,
                       JUDGED_PERIODS)

    def run(self):
        """The phase figures, and those of CLK where a driver gives it."""
        if self.driver is not None:
            self.trim_source()
        characterise.run_ngspice(self.deck(), self.folder, self.name)
        check_start(os.path.join(self.folder, f"{self.name}.log"))
        path = os.path.join(self.folder, f"{self.name}.dat")
        times, waves = read_waveforms(path, self.probes)
        try:
            result = self.measure(times, waves)
            clock = self.clock_lines_of_run(times, waves) if self.driver else []
        except QuadError as error:
            raise QuadError(f"{path}: {error}") from None
        return result, clock

    def clock_lines_of_run(self, times, waves):
        begin = self.start + SETTLE_PERIODS * self.period
        duty, rise, fall = clock_figures(times, waves["clk"], self.vdd, self.period / 2, begin,
                                         2 * JUDGED_PERIODS)
        return [f"clk_duty_pct = {duty:.3f}", f"clk_rise_ps = {rise:.2f}",
                f"clk_fall_ps = {fall:.2f}", f"clk_trim_ps = {1e12 * self.trim:.3f}"]


def check_start(log):
    """ngspice only warns where .ic names a net that the netlist lacks."""
    with open(log) as handle:
        for line in handle:
            if "IC on non-existent node" in line:
                raise QuadError(f"{log}: {line.strip()}; the latch nodes "
                                f"{', '.join(START)} must keep their names in {DIVIDER}")


def arguments(argv, driver_required=False):
    parser = argparse.ArgumentParser()
    parser.add_argument("--driver", required=driver_required,
                        help="kit buffer that drives CLK through 5 fF")
    return parser.parse_args(argv)


def from_environment(kind, clock, **options):
    """A bench of class kind on signoff's environment, with CLK from the parameter clock."""
    return kind(os.path.abspath(toggle.environment("SIGNOFF_HEADER")),
                os.path.abspath(toggle.environment("SIGNOFF_NETLIST")),
                toggle.environment("SIGNOFF_DIR"),
                float(toggle.environment("SIGNOFF_VDD")),
                float(toggle.environment(clock)),
                1e-12 * float(toggle.environment("SIGNOFF_RAMP_PS")),
                1e-15 * float(toggle.environment("SIGNOFF_UNIT_LOAD_FF")), **options)


def report(name, make_bench):
    """Print the figures of one run, or stop with the reason that it has none."""
    try:
        phases, clock = make_bench().run()
    except (QuadError, toggle.ToggleError, characterise.CharacteriseError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    print("\n".join(phases.figures() + clock))


def main(argv=None):
    options = arguments(argv)
    report("quad", lambda: from_environment(Bench, "SIGNOFF_QUAD_CLK_MHZ",
                                            driver=options.driver))


if __name__ == "__main__":
    main()

"""Quadrature phases of duq_div2q_1 through four duq_nor25_1, as a command bench of signoff."""

import os
import sys
from dataclasses import dataclass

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


class QuadError(Exception):
    pass


def nor_inputs(k):
    """The NOR inputs of phase k: the one whose rise ends it and the one whose fall starts it."""
    return OUTPUTS[(k + 1) % 4], OUTPUTS[(k + 2) % 4]


def farthest(values, target):
    return max(values, key=lambda value: abs(value - target))


@dataclass
class Quad:
    position_deg: list
    spacing_deg: list
    width_pct: list
    gap_ps: list
    nor_d_ps: list
    skew_ps: dict

    @property
    def phase_error_deg(self):
        return max(abs(spacing - 90) for spacing in self.spacing_deg)

    @property
    def width_error_pct(self):
        return max(abs(width - 25) for width in self.width_pct)

    @property
    def gap_min_ps(self):
        return min(self.gap_ps)

    def figures(self):
        lines = []
        for k, name in enumerate(PHASES):
            lines += [f"{name}_position_deg = {self.position_deg[k]:.3f}",
                      f"{name}_spacing_deg = {self.spacing_deg[k]:.3f}",
                      f"{name}_width_pct = {self.width_pct[k]:.3f}",
                      f"{name}_gap_ps = {self.gap_ps[k]:.2f}",
                      f"{name}_nor_d_ps = {self.nor_d_ps[k]:.2f}"]
        lines += [f"pair_{pair}_skew_ps = {self.skew_ps[pair]:.2f}" for pair in PAIRS]
        lines += [f"nor_d_ps = {min(self.nor_d_ps):.2f}",
                  f"phase_error_deg = {self.phase_error_deg:.3f}",
                  f"width_error_pct = {self.width_error_pct:.3f}",
                  f"gap_min_ps = {self.gap_min_ps:.2f}"]
        return lines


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


def _high(times, wave, name, start, end, vdd, where):
    peak = toggle.span(times, wave, start, end).max()
    if peak < SWING_HIGH * vdd:
        raise QuadError(f"{name} peaks at {100 * peak / vdd:.1f}% of VDD {where}")


def _low(times, wave, name, start, end, vdd, where):
    bottom = toggle.span(times, wave, start, end).min()
    if bottom > SWING_LOW * vdd:
        raise QuadError(f"{name} stays above {100 * bottom / vdd:.1f}% of VDD {where}")


def _delay(edges, direction, name, before, period, phase, where):
    """Time from the last edge of an input before an edge of the phase that it causes."""
    cause = _last(edges, direction, before)
    if cause is None or before - cause > period / 4:
        raise QuadError(f"{phase} switches {where} without a {'rise' if direction > 0 else 'fall'}"
                        f" of {name} in the 90 degrees before")
    return before - cause


def measure(times, waves, vdd, period, start, settle=SETTLE_PERIODS, judged=JUDGED_PERIODS):
    """The figures of the judged periods that follow settle output periods from start."""
    edges = {name: toggle.crossings(times, waves[name], vdd / 2) for name in OUTPUTS + PHASES}
    begin = start + settle * period
    anchors = [time for time, sense in edges["ph0"] if sense > 0 and time >= begin]
    if len(anchors) < judged + 1:
        raise QuadError(f"ph0 rises {len(anchors)} times after {settle} settling periods, "
                        f"{judged + 1} are needed")
    anchors = anchors[:judged + 1]
    for n in range(judged):
        step = anchors[n + 1] - anchors[n]
        if abs(step - period) > period / 8:
            raise QuadError(f"period {n}: ph0 rises again after {1e12 * step:.1f} ps, "
                            f"not {1e12 * period:.1f} ps")

    # each phase once a period, from an eighth of a period before its ideal rise
    rises = numpy.zeros((judged, 5))
    falls = numpy.zeros((judged, 4))
    nor_d = numpy.zeros((judged, 4))
    for n in range(judged):
        for k, name in enumerate(PHASES):
            early = anchors[n] + (k / 4 - 1 / 8) * period
            inside = [edge for edge in edges[name] if early <= edge[0] < early + period]
            if [sense for _, sense in inside] != [1, -1]:
                raise QuadError(f"{name} has the edges '{_senses(inside)}' in period {n}, "
                                f"where one rise and then one fall belong")
            rise, fall = inside[0][0], inside[1][0]
            where = f"in period {n}"
            _high(times, waves[name], name, rise, fall, vdd, where)
            _low(times, waves[name], name, fall, rise + period, vdd, where)
            ends, starts = nor_inputs(k)
            rise_delay = _delay(edges[starts], -1, starts, rise, period, name, where)
            fall_delay = _delay(edges[ends], 1, ends, fall, period, name, where)
            rises[n, k], falls[n, k] = rise, fall
            nor_d[n, k] = rise_delay - fall_delay
        rises[n, 4] = anchors[n + 1]

    # the latch outputs, each once a period
    window = (anchors[0] - period / 8, anchors[judged] - period / 8)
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

    spacing = 360 * (rises[:, 1:] - rises[:, :4]) / period
    width = 100 * (falls - rises[:, :4]) / period
    gap = 1e12 * (rises[:, 1:] - falls)
    position = 360 * (rises[:, :4] - rises[:, :1]) / period
    return Quad(position_deg=list(position.mean(axis=0)),
                spacing_deg=[farthest(spacing[:, k], 90) for k in range(4)],
                width_pct=[farthest(width[:, k], 25) for k in range(4)],
                gap_ps=list(gap.min(axis=0)), nor_d_ps=list(1e12 * nor_d.min(axis=0)),
                skew_ps=skew)


def read_waveforms(path):
    """Time and the named waves from wrdata with one scale and vector names."""
    columns = ["time"] + [f"v({name})" for name in OUTPUTS + PHASES]
    try:
        _, data = characterise.read_wrdata(path, columns)
    except characterise.CharacteriseError as error:
        raise QuadError(str(error)) from None
    return data[:, 0], {name: data[:, index] for index, name in enumerate(OUTPUTS + PHASES, 1)}


# the deck

def instance(name, cell, ports, nets):
    """An instance line with the subcircuit's port order."""
    if sorted(port.upper() for port in ports) != sorted(nets):
        raise QuadError(f"{cell} has the ports {' '.join(ports)}, expected "
                        f"{' '.join(sorted(nets))}")
    return f"{name} {' '.join(nets[port.upper()] for port in ports)} {cell}"


def clock_source(vdd, clock_period, ramp):
    if clock_period / 2 <= ramp:
        raise QuadError(f"a {1e12 * clock_period:.1f} ps clock has no flat top with "
                        f"{1e12 * ramp:.1f} ps edges")
    return (f"vclk CLK 0 pulse(0 {vdd:g} {clock_period / 2:.6g} {ramp:.6g} {ramp:.6g} "
            f"{clock_period / 2 - ramp:.6g} {clock_period:.6g})")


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

    @property
    def period(self):
        return 2e-6 / self.clock_mhz

    @property
    def start(self):
        """The first rise of CLK."""
        return self.period / 4

    def deck(self):
        divider = characterise.subckt_ports(self.netlist, DIVIDER)
        nor = characterise.subckt_ports(self.netlist, NOR)
        lines = [f"* quad: {DIVIDER} and four {NOR} at {self.clock_mhz:g} MHz",
                 f".include {self.header}", f".include {self.netlist}",
                 f"vvdd VDD 0 {self.vdd:g}", "vvss VSS 0 0",
                 clock_source(self.vdd, self.period / 2, self.ramp),
                 instance("xdut", DIVIDER, divider,
                          {"CLK": "CLK", "Q0": "Q0", "Q90": "Q90", "Q180": "Q180",
                           "Q270": "Q270", "VDD": "VDD", "VSS": "VSS"})]
        for k, phase in enumerate(PHASES):
            ends, starts = nor_inputs(k)
            lines += [instance(f"xnor{k}", NOR, nor,
                               {"A": ends.upper(), "B": starts.upper(), "Y": phase.upper(),
                                "VDD": "VDD", "VSS": "VSS"}),
                      f"cload{k} {phase.upper()} 0 {self.load:g}"]
        step = self.period / STEPS_PER_PERIOD
        stop = self.start + (SETTLE_PERIODS + JUDGED_PERIODS + 2) * self.period
        lines += [start_state(self.vdd), ".control", "set num_threads=1", "set wr_singlescale",
                  "set wr_vecnames", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                  "wrdata quad.dat " + " ".join(f"v({name})" for name in OUTPUTS + PHASES),
                  "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self):
        characterise.run_ngspice(self.deck(), self.folder, "quad")
        check_start(os.path.join(self.folder, "quad.log"))
        path = os.path.join(self.folder, "quad.dat")
        times, waves = read_waveforms(path)
        try:
            return measure(times, waves, self.vdd, self.period, self.start, SETTLE_PERIODS,
                           JUDGED_PERIODS)
        except QuadError as error:
            raise QuadError(f"{path}: {error}") from None


def check_start(log):
    """ngspice only warns where .ic names a net that the netlist lacks."""
    with open(log) as handle:
        for line in handle:
            if "IC on non-existent node" in line:
                raise QuadError(f"{log}: {line.strip()}; the latch nodes "
                                f"{', '.join(START)} must keep their names in {DIVIDER}")


def main():
    try:
        bench = Bench(os.path.abspath(toggle.environment("SIGNOFF_HEADER")),
                      os.path.abspath(toggle.environment("SIGNOFF_NETLIST")),
                      toggle.environment("SIGNOFF_DIR"),
                      float(toggle.environment("SIGNOFF_VDD")),
                      float(toggle.environment("SIGNOFF_QUAD_CLK_MHZ")),
                      1e-12 * float(toggle.environment("SIGNOFF_RAMP_PS")),
                      1e-15 * float(toggle.environment("SIGNOFF_UNIT_LOAD_FF")))
        quad = bench.run()
    except (QuadError, toggle.ToggleError, characterise.CharacteriseError, ValueError) as error:
        sys.exit(f"quad: {error}")
    print("\n".join(quad.figures()))


if __name__ == "__main__":
    main()

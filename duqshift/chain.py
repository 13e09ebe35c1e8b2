"""The phase path at VDDH, from CLK through duq_div2q_1, four duq_nor25_1, duq_isolo_1 and
duq_lsup_1, as a command bench of signoff."""

from dataclasses import dataclass

from duqshift import characterise, quad, toggle

ISOLATION = "duq_isolo_1"
SHIFTER = "duq_lsup_1"
SHIFTED = ("x0", "x1", "x2", "x3")
# the quad bench's step at its 2000 MHz CLK; 200 steps of the chain's longer periods move the
# phase error by 0.1 degree at tt
STEP = 5e-12


@dataclass
class Bench(quad.Bench):
    vddh: float = None

    name = "chain"

    @property
    def step(self):
        return STEP

    def title(self):
        return (f"* {self.name}: CLK from {self.driver} at {self.clock_mhz:g} MHz through "
                f"{quad.DIVIDER}, {quad.NOR}, {ISOLATION} and {SHIFTER}")

    def supply_lines(self):
        if self.vddh is None:
            raise quad.QuadError("the chain bench needs VDDH")
        return super().supply_lines() + [f"vvddh VDDH 0 {self.vddh:g}"]

    def phase_load(self, k, net):
        """ISO held low, so each phase passes the isolation cell into its up-shifter."""
        isolation = characterise.subckt_ports(self.netlist, ISOLATION)
        shifter = characterise.subckt_ports(self.netlist, SHIFTER)
        shifted = SHIFTED[k].upper()
        return [quad.instance(f"xiso{k}", ISOLATION, isolation,
                              {"A": net, "ISO": "VSS", "X": f"I{k}", "VDD": "VDD",
                               "VSS": "VSS"}),
                quad.instance(f"xup{k}", SHIFTER, shifter,
                              {"A": f"I{k}", "X": shifted, "VDD": "VDD", "VDDH": "VDDH",
                               "VSS": "VSS"}),
                f"cload{k} {shifted} 0 {self.load:g}"]

    @property
    def probes(self):
        return SHIFTED + ("clk",)

    def measure(self, times, waves):
        rises, falls = quad.phase_edges(times, waves, SHIFTED, self.vddh, self.period,
                                        self.start, quad.SETTLE_PERIODS, quad.JUDGED_PERIODS,
                                        "VDDH")
        return quad.phase_figures(rises, falls, self.period, SHIFTED)


def main(argv=None):
    options = quad.arguments(argv, driver_required=True)
    quad.report("chain", lambda: quad.from_environment(
        Bench, "SIGNOFF_CHAIN_CLK_MHZ", driver=options.driver,
        vddh=float(toggle.environment("SIGNOFF_VDDH"))))


if __name__ == "__main__":
    main()

# Design notes

## duq_lsup_1

duq_lsup_1 carries a 1.2 V signal on A to a 3.3 V output X. It is a differential cascode
voltage switch (DCVS) with pulsed pull-ups and a split output stage, 22 devices in all.

| Port | Direction | Level |
|---|---|---|
| A | input | VDD |
| X | output, X = A | VDDH |
| VDD | supply | 1.2 V, must be on |
| VDDH | supply | 3.0 to 3.6 V |
| VSS | ground | |

### Operation

Two thin inverters on VDD make ab and abb from A. They drive the thick NMOS pull-downs M5 (node
n1, gate abb) and M6 (node n2, gate ab) directly, so the pull-downs see only VDD of gate drive.
A thin NMOS behind a thick cascode would give no more current, so there is none.

Each node has a strong pull-up made of two thick PMOS in series. The upper one (M7 for n1, M9
for n2) is gated by the other node, as in a plain DCVS. The lower one (M8, M10) is gated by the
node's own level delayed through two small thick inverters (n1 to n1i to n1d, and n2 to n2i to
n2d). The strong path therefore turns off two gate delays after its node has risen, and a weak
cross-coupled keeper (M11, M12, 0.3/1.0 um) holds the node from then on. A pull-down only has to
overcome the keeper, which is what lets a thick NMOS with 1.08 V on its gate win against VDDH =
3.6 V at the slow-NMOS, fast-PMOS corner.

X is not taken from one node. The output NMOS M21 is gated by n1 and the output PMOS M22 by n2i.
X rises once n2 has risen and falls once n1 has risen, so each edge waits for one pull-down and
one pull-up, and the rise and fall delays stay close over the corners. X is undriven only while
both nodes are low during a transition, which lasts one pull-up time.

Neither state has a static path. Every thick device is drawn at its rated length or longer
(NMOS 0.6 um, PMOS 0.5 um, keepers 1.0 um), and the thin devices see only A, ab and abb. The
full VDDH swing is on n1, n2, n1i, n1d, n2i, n2d and X. At VDDH = 3.6 V the thick gates see 9%
more than the 3.3 V rating of the SG13G2 Process Specification (sections 2.4 and 2.5), as the
kit's own I/O cells do at their fast corner.

With VDD off, both pull-downs are off and the nodes are held only by the keepers, so X keeps
its last level until leakage moves the floating side. The cell needs VDD on.

### Sizing runs

The variants were compared on the schematic in ngspice 45 with the kit's models, before
extraction. A was driven by an ideal square wave with 50 ps edges and X carried 10 fF. The
toggle rate is the highest frequency at which X swings from below 10% to above 90% of VDDH in
every measured cycle and its duty cycle stays within 5 points of 50%. The first runs bisected
the frequency over 12 steps between 50 MHz and 6 GHz. Pass and fail turned out not to be
monotonic in frequency, so the later runs also check a grid every 50 MHz below the bisected rate
and report the highest frequency below which every grid point passes.

| Corner | Models | VDD | VDDH | Temperature |
|---|---|---|---|---|
| tt | tt | 1.2 V | 3.3 V | 25 C |
| ss | ss | 1.08 V | 3.0 V | 125 C |
| tt36 | tt | 1.2 V | 3.6 V | 25 C |
| ss36 | ss | 1.08 V | 3.6 V | 125 C |
| sf36 cold | sf | 1.08 V | 3.6 V | -40 C |
| sf36 hot | sf | 1.08 V | 3.6 V | 125 C |

Variants of the first round, bisected rates in MHz and delays in ps (rise / fall / skew). The
first six rows use starting sizes (4 um pull-downs, a 1/2 um output inverter, kit X1 thin
inverters), the last two were sized by a coordinate search on the tt and ss rates.

| Variant | Description | Devices | tt | ss |
|---|---|---|---|---|
| dcvs | plain DCVS, 0.6 um loads, X = inverter of n1 | 10 | 918: 570 / 518 / 52 | 337: 1411 / 1265 / 146 |
| nand_sr | weak DCVS, thick NAND set-reset latch on n1 and n2 | 18 | 190: 869 / 606 / 263 | 118: 1641 / 1219 / 422 |
| ilim | load PMOS in series with a PMOS gated by the 1.2 V drive | 12 | 358: 524 / 663 / -139 | 361: 1051 / 1189 / -138 |
| pulse | pulsed DCVS, X = inverter of n1 | 22 | 317: 487 / 645 / -158 | 251: 900 / 1099 / -199 |
| pulse_shared | pulsed DCVS, output inverter doubles as the first delay stage | 16 | 590: 492 / 408 / 84 | 275: 917 / 736 / 181 |
| split | pulsed DCVS with the split output | 22 | 244 | 159 |
| pulse_opt | pulse, sized | 22 | 478: 598 / 702 / -104 | 484: 1054 / 952 / 102 |
| split_opt | split, sized | 22 | 1127: 640 / 608 / 32 | 643: 1027 / 1026 / 1 |

The NAND latch does not help, because both latch inputs are active while both nodes are low
and X still waits for the slow node. The input-gated load only drops from full gate drive to
VDDH - VDD, which is not enough. In the pulse variant one thin inverter is matched against a
thick pull-up, and the two do not track over the corners. The split output was kept.

split_opt was then rounded to the finger limits of the layout and sized again with the grid
check, the phase cases and 2 fF of extra capacitance on every internal node as further goals.
Compared with split_opt the cut-off PMOS M8 and M10 grew from 1.4 to 2.1 um, the keepers became
0.3/1.0 um and M17 0.8 um. These are the drawn sizes (xschem/duq_lsup_1.sch).

| Corner | Bisected (MHz) | Grid (MHz) | Rise (ps) | Fall (ps) | Skew (ps) | Duty error (points) | Shortest pulse (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1201 | 1200 | 601 | 614 | -13 | 3.2 | 407 |
| ss | 657 | 650 | 993 | 1030 | -37 | 2.5 | 712 |
| tt36 | 1206 | 1200 | 570 | 591 | -20 | 2.6 | 406 |
| ss36 | 650 | 600 | 923 | 986 | -64 | 3.9 | 648 |
| sf36 cold | 1060 | 1050 | 580 | 604 | -24 | 2.6 | 463 |
| sf36 hot | 664 | 650 | 822 | 892 | -70 | 4.6 | 557 |

The phase cases are single 25% pulses in a train, judged like the chain rows: X must cross 90%
and 10% of VDDH in every cycle, and its width at VDDH/2 must stay within 3 points of the period.

| Case | Result | Width error (points) |
|---|---|---|
| tt, 500 ps every 2 ns (the chain at 1 GHz CLK) | pass | -2.7 |
| tt, 250 ps every 1 ns (the chain goal at 2 GHz CLK) | lost, X peaks at 1.1% of VDDH | |
| ss, 1250 ps every 5 ns (the chain at 400 MHz CLK) | pass | -1.4 |

With 2 fF more on every internal node the grid rate falls to 1000 MHz at tt and 550 MHz at ss,
and both binding phase cases still pass. The cell draws leakage only in both states (about 1 pA
from VDDH and 0.1 nA from VDD at tt), and A loads its driver with 3.6 fF, against 2.26 fF for
sg13g2_buf_1.

The goals (2500 MHz at tt, 1200 MHz at ss, the 250 ps phase) are out of reach with this
circuit. The node capacitance of n1 and n2 is mostly thick gate load, and a 4.2 um pull-down
with 1.2 V on its gate takes about 300 ps to bring such a node to mid-rail at tt. Larger
pull-downs slowed the thin inverters more than they gained.

### Extracted netlist

The same bench was run once on the netlist that `signoff extract` writes from the drawn cell
(Magic, 34.8 fF of wiring capacitance in all). This was a quick run with the sizing bench, not
the project's toggle bench, which is not built yet.

| Corner | Bisected (MHz) | Grid (MHz) | Rise (ps) | Fall (ps) | Skew (ps) | Duty error (points) | Shortest pulse (ps) |
|---|---|---|---|---|---|---|---|
| tt | 928 | 900 | 786 | 743 | 43 | 4.5 | 506 |
| ss | 496 | 450 | 1327 | 1307 | 20 | 2.7 | 897 |

After extraction the cell misses the 1000 MHz row at tt and keeps the 400 MHz row at ss. The
shortest pulse at tt (506 ps) is also just above the 500 ps phase of the chain at 1 GHz CLK.
The wiring adds most on n1 and n2, whose Metal3 trunks cross most of the cell, so shorter
trunks and smaller gate loads on those two nodes are the first things to try.

### Timing and power

The Liberty tables come from the extracted netlist (doc/characterisation.md). In the Liberty
files of commit b313e58, at an input slew of 0.3294 ns and 64.8 fF on X, the tt corner gives
1227 ps rising and 1184 ps falling, four times sg13g2_buf_1 at the same point, and each edge of
X costs about 0.53 pJ, almost all of it from VDDH. A sees 3.1 fF. The leakage is about 114 pW at tt, nearly all of it from the two thin
inverters on VDD, which are the same size and so leak alike in either state.

### Layout

The cell is 24.48 um wide (51 sites) and 7.56 um high. The thin inverters sit at the left in
the 1.2 V NWell, which reaches 0.24 um past the side edge as the kit's cells do, so that the VDD
tie under the middle rail can run to the edge. The VDDH island starts exactly NW.b1 (1.80 um)
to its right and holds every thick PMOS above the VDD rail, which crosses it on Metal1 with no
contact. The thick NMOS sit in the lower half. Each delay inverter has its NMOS and PMOS in one
column, so that one poly stripe and one contact serve both gates, and the keepers lie above the
short inverter PMOS. Nets between columns run on Metal2 stubs and Metal3 trunks, and the inverter
PMOS under the keepers take VDDH from a Metal3 trunk so that nothing climbs past a keeper. VDDH
reaches the Metal4 pin bar through a stack of two vias per level at the left end of the island.

The island is tied to VDDH by an n+ strip at its left end, which keeps every P+ Activ within
LU.a (20 um) of it. The substrate and VDD ties are drawn as the kit's cells draw them: a p+
strip under each VSS rail and an n+ strip under the VDD rail, with contacts on the kit's 0.48 um
pitch. The kit's ntap1 PCell was not used for the island, because it draws nBuLay, which brings
the NBL rules (2.2 um to a 1.2 V NWell) into the cell.

ThickGateOx is drawn per device by the PCells and closed only where two pieces are nearer
than TGO.e (0.86 um).

### NW.b1 inside the cell

The kit's DRC deck judges NW.b1 on well nets, but its connectivity runs through each
transistor's active area under the gate. Inside duq_lsup_1 the VDD and VDDH wells therefore
count as one net. The deck passed a copy of the cell with the island 1.795 um from
the 1.2 V NWell, and its nwell table alone passed one at 1.3 um. Our own check (`make wells`, duqshift/wells.py) cuts source and drain apart at
the gate, names each well by the labelled supply its ties reach, and requires NW.b1 between
wells of different supplies. It reports 1.800 um for duq_lsup_1, and the planted 5 nm fault
fails it. The drc fault stays on the pending list with a 'tool:' reason.

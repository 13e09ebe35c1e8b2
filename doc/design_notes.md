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

![duq_lsup_1 schematic](pictures/duq_lsup_1_schematic.svg)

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
more than the 3.3 V rating of the SG13G2 Process Specification (sections 2.4 and 2.5) in DC, as
the kit's own I/O cells do at their fast corner, and up to 3.90 V, 18% more, on the edges while
the cell toggles (Terminal voltages, below).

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

### Speed after extraction

The first drawn cell (51 sites, 24.48 um) lost much of the schematic's speed. Its extracted
netlist (Magic, 34.8 fF of wiring in all) reached 950 MHz at tt and 500 MHz at ss on the toggle
bench (Benches, Toggle rate), under the 1000 MHz row. n1 and n2 carried 8.7 and 8.2 fF of wiring on
Metal3 trunks that crossed most of the cell.

The layout was then reworked in steps, each extracted and swept. These sweeps used a quick
bench of the same kind as the toggle bench, with 5 cycles to settle and 5 judged, a 50 MHz grid
from 600 MHz at tt and 300 MHz at ss, and a thousandth of the period as the step. Its figures
compare the variants with each other, and the toggle bench's figures of the first and the last
variant follow below. Delays are at the rate, A at VDD/2 to X at VDDH/2, in ps.

| Variant | Width (sites) | n1 / n2 / cell wiring (fF) | tt (MHz): rise / fall | ss (MHz): rise / fall | First tt failure |
|---|---|---|---|---|---|
| v0, first drawn cell | 24.48 um (51) | 8.70 / 8.23 / 34.77 | 900: 786 / 743 | 500: 1276 / 1270 | 950, X never below 10% |
| v1, core in the middle, 0.30 um between devices | 24.48 um (51) | 5.41 / 4.76 / 27.97 | 1100: 703 / 687 | 550: 1195 / 1167 | 1150, duty 58.1% |
| v2, v1 with 0.21 um between devices | 23.52 um (49) | 5.53 / 5.00 / 28.08 | 1050: 720 / 696 | 600: 1162 / 1186 | 1100, X never below 10% |
| v3, VDDH tie above the last column | 23.04 um (48) | 5.54 / 5.02 / 27.84 | 1050: 720 / 696 | 600: 1162 / 1187 | 1100, X never below 10% |
| v4, keepers on the VDDH straps of M9 and M7 | 22.56 um (47) | 5.50 / 5.17 / 27.99 | 1000: 744 / 716 | 550: 1213 / 1219 | 1050, X never below 10% |
| v5, VDDH of a column through a Metal3 jumper | 22.56 um (47) | 6.13 / 5.22 / 28.63 | 750: 751 / 687 | 550: 1216 / 1193 | 800, duty 44.9% |
| v6, M9's gate poly as the n1 riser, X on track 2 | 22.56 um (47) | 6.37 / 5.34 / 30.92 | 600: 801 / 721 | 550: 1289 / 1272 | 650, duty 44.8% |
| v7, risers over VDDH bridges, M21 on the stripe of M13 | 22.56 um (47) | 5.13 / 5.18 / 27.71 | 1000: 737 / 713 | 550: 1203 / 1216 | 1050, X never below 10% |
| v8, n1i and n2i above the rail, M8 and M10 flipped | 22.56 um (47) | 5.21 / 5.04 / 26.95 | 750: 729 / 665 | 550: 1194 / 1173 | 800, duty 44.9% |
| v9, M9 contacted on both fingers | 22.56 um (47) | 4.85 / 4.96 / 26.71 | 800: 722 / 661 | 600: 1471 / 1091 | 850, duty 44.99% |
| v10, core mirrored, n1 side on the left | 22.56 um (47) | 4.92 / 4.82 / 26.25 | 1100: 696 / 692 | 600: 1149 / 1177 | 1150, duty 58.5% |
| v11, thin inverters stacked in one column | 21.60 um (45) | 4.92 / 4.82 / 26.33 | 1100: 697 / 694 | 600: 1143 / 1168 | 1150, duty 58.6% |
| v12, M7 contacted like M9 | 21.60 um (45) | 4.92 / 4.64 / 26.24 | 1100: 697 / 692 | 550: 1177 / 1163 | 1150, duty 58.7% |
| v13, straight output jogs | 21.60 um (45) | 4.88 / 4.82 / 26.19 | 1100: 691 / 688 | 550: 1169 / 1161 | 1150, duty 58.5% |
| v14, lower trunks on track 7 | 21.60 um (45) | 4.85 / 4.79 / 26.13 | 1100: 690 / 686 | 600: 1130 / 1156 | 1150, duty 58.5% |
| drawn, v14 with the VDDH tie on the strap of the last column | 21.60 um (45) | 4.85 / 4.79 / 26.11 | 1100: 690 / 686 | 600: 1131 / 1157 | 1150, duty 58.5% |

Three things mattered. Wiring on n1 and n2 sets the speed, and it fell by 44% once the
cross-coupled core sat in the middle with one short Metal3 trunk below the VDD rail and one
above the PMOS for each node. Long Metal3 runs on neighbouring tracks couple about 0.2 fF per um
against 0.06 fF two tracks apart, which is why v4, v5, v6 and v8 lost speed although they
moved little wiring. And the balance of the edges decides the rate as much as the load does.
Less wiring on n2 or n2i speeds the falling path more than the rising one, so v8 and v9 failed
on duty at 800 and 850 MHz, while less on n1 or abb helps. Mirroring the core so that abb, the
rising path's drive, is the short one of the two (v10) recovered the duty. No device size
changed. A smaller output NMOS M21 (0.6 um instead of 0.7 um, tried on an edited netlist only)
gave more duty margin but lost 50 MHz at tt.

The toggle bench gives these figures for the first and the drawn cell. The first cell's rates
come from the CI run of commit ff67d19, and the drawn cell's figures from the CI run of
commit f58c3fa.

| Corner | First cell (MHz) | Drawn cell (MHz) | Rise / fall (ps) | Skew (ps) | Duty error (points) | Shortest pulse (ps) |
|---|---|---|---|---|---|---|
| tt | 950 | 1100 | 689 / 684 | 4 | 0.5 | 432 |
| ss | 500 | 600 | 1136 / 1157 | -21 | 1.7 | 750 |
| tt, VDDH 3.6 V | 950 | 1100 | 647 / 654 | -7 | 0.8 | 432 |
| ss, VDDH 3.6 V | 500 | 600 | 1008 / 1074 | -66 | 4.0 | 750 |

The specification's corners leave out the plan's hardest case, slow NMOS and fast PMOS with
1.08 V against VDDH = 3.6 V. The bench's code was run there outside signoff, on the extracted
netlist of commit f58c3fa with the kit's sf models. It gave 1000 MHz at -40 C (641 / 665 ps,
duty error 2.4 points, shortest pulse 500 ps) and 600 MHz at 125 C (924 / 982 ps, 3.5 points,
625 ps).

The duty error is printed at the rate, but it is largest lower down. At tt it rises to 4.25
points at 850 MHz and falls to 0.5 at 1100 MHz, and at ss with VDDH = 3.6 V it is 4.0 points
at the rate itself. Both are within the 5-point row with less than a point to spare. The
shortest pulse at tt (432 ps) is below the 500 ps phase of the chain at 1 GHz CLK, and at ss
(750 ps) below the 1250 ps phase at 400 MHz.

### Timing and power

The Liberty tables come from the extracted netlist (Characterisation, What is measured). At an
input slew of 0.3294 ns and 64.8 fF on X, the drawn cell gives 1109 ps rising and 1081 ps falling at tt
(1227 and 1184 ps before the rework), three and a half times sg13g2_buf_1 at the same point. Each
edge of X costs about 0.44 pJ, almost all of it from VDDH (425 of 447 fJ on a rise). A sees
3.1 fF. The leakage is about 114 pW at tt, nearly all of it from the two thin inverters on VDD,
which are the same size and so leak alike in either state.

### Terminal voltages

The soa bench at VDDH = 3.6 V finds the highest thick-oxide voltage while the cell toggles, not
at power-up: 3.90 V (1.083 of VDDH) at tt and 3.84 V (1.068) at ss, between the gate of M17 (n2)
and its drain (n2i). n2 undershoots to -0.29 V as M6 pulls it down, while n2i has not yet left
3.60 V. The first cell read 1.072 at tt, and the shorter wiring of the drawn cell makes these
edges faster. The row allows 1.1, so the margin is under 2%. Power-up with VDD first stays within
3.60 V, and with VDDH first within 3.72 V at tt, where n1d dips to -0.12 V while VDD ramps. The
thin devices see at most 1.23 V.

### Layout

![duq_lsup_1](pictures/duq_lsup_1.png)

The cell is 21.60 um wide (45 sites) and 7.56 um high. The two thin inverters stand in one
column at the left, M3 and M4 below the VDD rail and M1 and M2 mirrored above it, in a 1.2 V
NWell that reaches 0.24 um past the side edge as the kit's cells do. The VDDH island starts
exactly NW.b1 (1.80 um) to its right and holds every thick PMOS above the VDD rail, which crosses
it on Metal1 with no contact. The thick NMOS sit in the lower half, 0.21 um apart.

The cross-coupled core is in the middle, with the n1 side left of the n2 side: M8 and M7 over M5,
then the inverters that n1 and n2 drive, with the keepers above them on the VDDH straps of M7 and
M9, then M9 and M10 over M6. Each inverter has its NMOS and PMOS in one column on one poly stripe,
and M21 shares the stripe of M13 because both gates are n1. n1 and n2 each have one short Metal3
trunk below the VDD rail and one above the island's PMOS, joined by a Metal2 riser that runs over
the column's VDDH strip, away from the inverter outputs. Long Metal3 runs keep off neighbouring
tracks where they can.

The island is tied to VDDH by an n+ strip above the last column, joined to that column's VDDH
strap, which keeps every P+ Activ within LU.a (20 um) of it. The strip lies inside ThickGateOx,
where NW.e1 asks for 0.62 um of well around it, while the kit's sg13g2_LevelUp keeps its ties out
of ThickGateOx. Both are clean in the kit's deck, and drawing a hole in ThickGateOx would need a
helper that the layout helpers do not have. VDDH reaches the Metal4 pin bar through a stack of
two vias per level. The substrate and VDD ties are drawn as the kit's cells draw them: a p+ strip
under each VSS rail and an n+ strip under the VDD rail, with contacts on the kit's 0.48 um pitch.
The kit's ntap1 PCell was not used for the island, because it draws nBuLay, which brings the NBL
rules (2.2 um to a 1.2 V NWell) into the cell.

Every layer keeps half of its own spacing from the top and bottom edges, because a neighbour
flipped about its middle rail can lie across the outer VSS rail with its shapes at the same
distance. The thick NMOS's ThickGateOx starts 0.43 um (half of TGO.e) above the bottom edge and
Metal2 ends 0.105 um (half of Mn.b) inside it. `make abut-flipped` found both at 0.42 and
0.10 um in the first reworked cell, which signoff's own abutment check, with its upright and
mirrored cells only, had passed.

ThickGateOx is drawn per device by the PCells and closed only where two pieces are nearer than
TGO.e (0.86 um). The planted fault lsup_1_lv_on_3v3 draws M22 as a thin PMOS 0.27 um (TGO.b)
clear of the ThickGateOx drawn before it, so that its copy stays clean in drc and lvs.

The script holds the cell's tables (devices, the nets of their strips, the placement order,
gate contacts and Metal3 tracks) and its own wiring. The parts that the next cells share are in
the package: duqshift/place.py has the vertical plan, the tracks and the rows, in which a thin
device keeps TGO.b from a thick neighbour's ThickGateOx; duqshift/route.py has the stubs,
trunks, risers, gate contacts, straps and the VDDH pin; duqshift/frame.py has the rails, the
ties, the 1.2 V NWell, the island and the closing of pSD and ThickGateOx gaps.

### NW.b1 inside the cell

The kit's DRC deck judges NW.b1 on well nets, but its connectivity runs through each
transistor's active area under the gate. Inside duq_lsup_1 the VDD and VDDH wells therefore
count as one net. The deck passed a copy of the cell with the island 1.795 um from
the 1.2 V NWell, and its nwell table alone passed one at 1.3 um. Our own check (`make wells`, duqshift/wells.py) cuts source and drain apart at
the gate, names each well by the labelled supply its ties reach, and requires NW.b1 between
wells of different supplies. It reports 1.800 um for duq_lsup_1, and the planted 5 nm fault
fails it. The drc fault stays on the pending list with a 'tool:' reason.

## duq_lsdn_1

duq_lsdn_1 carries a 3.3 V signal on A into the 1.2 V core. It has no VDDH pin: A may swing to
VDDH (3.0 to 3.6 V) because only thick-oxide gates see it.

| Port | Direction | Level |
|---|---|---|
| A | input | VDDH, up to 3.6 V |
| X | output, X = A | VDD |
| VDD | supply | 1.2 V |
| VSS | ground | |

A thick-oxide inverter on VDD (M1, sg13_hv_nmos 0.6 / 0.6 um, and M2, sg13_hv_pmos 12 / 0.5 um
in 12 fingers) takes A, and one thin inverter (M3, 0.9 um NMOS, and M4, 0.8 um PMOS, 0.13 um
long) restores the edge and drives X. Both thick devices are at their rated lengths. The thick
PMOS gets only VDD of gate drive while the thick NMOS gets up to 3.6 V, so the PMOS is twenty
times wider, and the sizes balance the rising and falling delays rather than centre the
switching point.

### Sizing runs

The first sizes came from schematic runs with the toggle bench's code and the kit's models, 10 fF
on X and 50 ps input edges. The first drawn cell then lost most of its speed on extraction
(800 MHz at tt against 5000 MHz on its schematic), because the exported schematic carries no
drain areas and leaves out the junction capacitance of M2's twelve drains, and the node between
the stages picked up wiring. Its slow edge is the rising one, through the thick PMOS with only
VDD on its gate. The final sizes were therefore chosen on the extracted netlist, with the widths
of M1, M3 and M4 edited there over 40 variants, and then drawn. A thin NMOS of 1.0 um or more
would break NW.d against the lower well, so M3 is 0.9 um. Rates are in MHz, with rise / fall /
skew at the rate in ps.

| Variant (thick N / thick P, thin N / thin P, um) | Netlist | tt | ss |
|---|---|---|---|
| 0.3 / 1.0, 0.74 / 1.12 | schematic | 100: 115 / 471 / -356 | fails at 100 |
| 0.5 / 5, 0.74 / 1.12 | schematic | 800: 126 / 188 / -62 | 300: 197 / 325 / -128 |
| 0.5 / 10, 0.74 / 1.12 | schematic | 1200: 162 / 122 / 40 | 1100: 246 / 223 / 23 |
| 0.8 / 10, 0.74 / 1.12, best of a 36-point grid | schematic | 5500: 96 / 88 / 8 | 4500: 124 / 122 / 2 |
| 0.9 / 11 | schematic | 5500: 96 / 87 / 9 | 4500: 124 / 120 / 4 |
| 1.0 / 11 | schematic | 7500: 73 / 75 / -2 | 2000: 176 / 196 / -20 |
| 1.0 / 12, the first drawn cell | schematic | 5000: 101 / 92 / 9 | 5000: 115 / 109 / 6 |
| 1.0 / 12, the first drawn cell | extracted | 800: 119 / 178 / -59 | 500: 186 / 285 / -100 |
| 0.6 / 12, 1.3 / 0.8 | extracted, widths edited | 4000: 129 / 130 / -1 | 2750: 197 / 195 / 1 |
| 0.6 / 12, 0.9 / 0.8, drawn | extracted | 4000: 126 / 134 / -8 | 2750: 190 / 201 / -11 |

The toggle bench in signoff gives the drawn cell 4000 MHz at tt and 2750 MHz at ss, which meets
both binding rows (2000 and 1000 MHz) but neither goal (5500 and 3500 MHz). With A at 3.6 V it gives
3750 MHz at tt and 1600 MHz at ss, where the duty error is 4.9 points at the rate.

The same sizes on the extracted netlist at the corners of make corners, with the level of A in
the second column (rate in MHz, skew at the rate in ps):

| Corner | A | -40 C | 125 C |
|---|---|---|---|
| fs, VDD 1.08 V | 3.0 V | 600, -79 | 3250, -9 |
| fs, VDD 1.08 V | 3.6 V | 450, -97 | 3000, -15 |
| fs, VDD 1.32 V | 3.0 V | 4500, 2 | 650, 73 |
| fs, VDD 1.32 V | 3.6 V | 4500, -9 | 1200, 40 |
| sf, VDD 1.08 V | 3.0 V | 1100, -45 | 1900, 25 |
| sf, VDD 1.08 V | 3.6 V | 700, -61 | 3750, -13 |
| sf, VDD 1.32 V | 3.0 V | 650, 75 | 1700, 28 |
| sf, VDD 1.32 V | 3.6 V | 5000, 1 | 1100, 41 |

Every rate there ends on the 5-point duty limit or on the swing. At a low VDD and cold the thick
PMOS is much weaker and the skew goes negative, and at a high VDD and hot it goes positive, down
to 450 MHz at fs, 1.08 V, A at 3.6 V and -40 C. No row of the specification judges these corners.
A circuit with a wider margin there would pull the falling input down through a thick NMOS too
and derive X from both nodes, as the up-shifter does.

### Terminal voltages

The soa bench finds the thin output inverter over its rating: 2.25 V at tt and 2.15 V at ss with
VDDH = 3.6 V, from VDD to the gate of M4, against 1.65 V (row lsdn_1_soa_lv, pending). The node
net1 between the stages swings from -1.05 to 2.05 V at tt. When A falls from 3.6 V in 50 ps, the
gate-drain capacitance of M2 and M1 and 1.3 fF of wiring between A and net1 pull net1 down, and
between 0.55 and 0.70 V of A neither thick device holds it. A rising edge pushes it up the same
way. The thick devices stay within VDDH.

These variants were measured on edited copies of the extracted netlist, which keep its wiring
and give every device its drain and source areas, with the soa and toggle benches' code (soa at
VDDH = 3.6 V, rate in MHz with rise / fall / skew in ps).

| Variant | soa, thin (V), tt / ss | net1 at tt (V) | tt | ss |
|---|---|---|---|---|
| drawn cell (M2 twelve 1 um fingers) | 2.25 / 2.15 | -1.05 to 2.05 | 4000: 126 / 134 / -8 | 2750 |
| M2 six fingers | 2.03 / | -0.83 to 1.83 | 750: 143 / 207 / -64 | |
| M2 three fingers, M1 0.45 um | 1.85 / | -0.65 to 1.63 | 300: 144 / 292 / -148 | |
| thick MOS capacitors on net1, NMOS 2 x 1.5 um and PMOS 3 x 1.5 um | 1.55 / 1.44 | -0.35 to 1.51 | 2000: 228 / 251 / -23 | 1400: 345 / 378 / -33 |
| the same with 2.5 x 2 and 3 x 2 um | 1.48 / | -0.28 to 1.43 | 1700: 263 / 288 / -25 | 1200: 401 / 434 / -33 |
| a second thick inverter on VDD and two thin ones | 1.38 / | second node -0.15 to 1.38 | | 300 |
| A through 2, 4 or 8 kOhm inside the cell | 1.95, 1.87, 1.76 (tt) | | 1100, 500, 200 | |

A narrower M2 lowers the swing of net1 only as fast as it slows the node's rise. Capacitance on
net1 works, but the variant that keeps 0.1 V of margin at tt meets the 2000 MHz row exactly and
loses both goals. A second thick stage on VDD keeps the thin gates safe and is far too slow. The
cell is kept as drawn, and the row stands pending with its figure. The next circuit to try takes
X from both nodes, with a thick NMOS pulling down on each edge, as the up-shifter does.

### Switching point

The thick stage switches at 0.661 V of A at tt, with VDD at 1.2 V, in a DC sweep of the extracted
netlist (duqshift/switching.py). Below VTN of the thick NMOS (0.70 V) and above VDD - |VTP| of
the thick PMOS (0.55 V), both devices are below threshold, so the stage switches where the two
subthreshold currents are equal. With the Process Specification's targets (sections 2.4 and
2.5: thresholds 0.70 and -0.65 V, slopes 84 and 92 mV a decade, saturation currents 560 and
240 uA/um as the ratio of the currents at threshold) and the W/L of 1 and 24, the hand figure is
0.673 V. Swapping N and P would give 0.552 V. tests/test_switching.py holds the measurement to
the hand figure within 40 mV.

For the datasheet: the switching point is 0.66 V at tt, and the toggle rates were measured with
50 ps edges on A and 10 fF on X.

### Timing

In the Liberty of commit 3131c2a, at an input slew of 0.3294 ns and 64.8 fF on X, A to X takes
431.6 / 471.8 ps (rise / fall) at tt and 685.0 / 624.1 ps at ss, against 317.8 / 287.2 and
475.8 / 439.0 ps for sg13g2_buf_1 in the kit's Liberty. The Liberty names VDDH as A's related
power pin, although the cell has no VDDH pin, so that OpenSTA takes A's voltage from the
voltage_map.

### Layout

![duq_lsdn_1](pictures/duq_lsdn_1.png)

The cell is 11.52 um wide (24 sites). The thin inverter stands in a column at the left. M2 is
two halves of six 1 um fingers, one on each side of the VDD rail, in the 1.2 V NWell (1.75 to
5.81 um), joined by one Metal2 riser for each drain. The well reaches 0.24 um past the left edge
as in duq_lsup_1, and the VDD tie stops TGO.b short of the ThickGateOx. M1 sits to the right of
the well, NW.d1 clear of it and of a neighbour's reach of 0.30 um. Its ThickGateOx is drawn TGO.f
into M2's, because the merge of the two alone left a neck narrower than TGO.f.

The pins fall short of the template. A crosses two Metal2 tracks, but the cell's own Metal2 lies
within Mn.b of both, and X crosses only one. The script does not yet call Router.check_pins,
which would stop it, and the redraw that the terminal voltages ask for must place both pins
anew. The script takes its vias and Metal2 from duqshift/route.py but still places its devices
and wires itself.

## duq_isolo_1

duq_isolo_1 holds a 1.2 V signal low while ISO is asserted. It has thin-oxide devices only, on
VDD, and carries is_isolation_cell in Liberty with ISO as its enable pin and A as its data pin.

| Port | Direction | Level |
|---|---|---|
| A | input | VDD |
| ISO | input, asserted high | VDD |
| X | output, X = A & !ISO | VDD |
| VDD | supply | 1.2 V |
| VSS | ground | |

![duq_isolo_1 schematic](pictures/duq_isolo_1_schematic.svg)

X is NOR(!A, ISO). An inverter on A makes !A, and a NOR of !A and ISO drives X. The cell is two
identical halves wired in parallel, one in each row, each with an inverter of 0.37 / 1.12 um and
a NOR with two 0.37 um NMOS and a stack of two 1.12 um PMOS, the data gate next to VDD and ISO
next to X. All devices are 0.13 um long, 12 in all. A and ISO each drive 0.74 um of NMOS and
2.24 um of PMOS gate, so they load their drivers alike, and the stack pulls X up about as hard
as the single 1.12 um PMOS of sg13g2_buf_1.

The sizes were chosen on schematic runs with the kit's models, a 50 ps input edge and 10 fF on
X, against the kit's gates on the same bench. A copy of sg13g2_nor2b_1's sizes gave 120 ps on A
rising, and a single stack of twice 1.12 um gave inputs of 4.5 and 5.2 fF.

| Cell, corner | A to X rise / fall (ps) | ISO rise / fall to X (ps) | C(A) / C(ISO) (fF) |
|---|---|---|---|
| duq_isolo_1, tt | 100.5 / 83.4 | 51.5 / 57.4 | 5.84 / 5.84 |
| sg13g2_and2_1, tt (B through an ideal inverter) | 98.0 / 83.8 | 90.2 / 103.1 | 3.00 / 2.89 |
| sg13g2_nor2b_1, tt | 128.6 / 83.7 | 45.9 / 92.8 | 2.80 / 3.75 |
| duq_isolo_1, ss | 154.7 / 129.4 | 78.6 / 85.2 | 5.54 / 5.54 |
| sg13g2_and2_1, ss | 151.7 / 127.0 | 136.5 / 159.7 | 2.85 / 2.73 |
| sg13g2_nor2b_1, ss | 197.2 / 126.9 | 67.9 / 141.2 | 2.65 / 3.56 |

The data path matches sg13g2_and2_1, and the ISO path is about 40% faster, at about twice its
input capacitance on each pin.

In the Liberty of commit 3131c2a (the cell at 7 sites), at an input slew of 0.3294 ns and 64.8 fF
on X, A to X takes 365.7 / 281.9 ps (rise / fall) at tt and 538.6 / 447.5 ps at ss, against
338.0 / 295.7 and 505.8 / 450.8 ps for A to X of sg13g2_and2_1 in the kit's Liberty. ISO to X
takes 332.0 / 317.5 ps at tt and 458.4 / 439.0 ps at ss.

![duq_isolo_1](pictures/duq_isolo_1.png)

The cell is 3.36 um wide (7 sites), 25.40 um2 against 9.07 um2 for sg13g2_and2_1 and
sg13g2_nor2b_1. Each row holds the NOR on the left, with its X strip on the first track, and the
inverter on the right. The upper row is the lower row mirrored about the VDD rail. A, ISO and X
cross the rail on Metal2 risers, and the inverter's output reaches the NOR's data gate on Metal3.
A and ISO are Metal1 pins in the lower row's outer lane, next to the NMOS, and X is a pin in
the upper row's outer lane, onto which the upper NMOS drains run straight. Each pin has at
least two Metal2 tracks over it that the cell leaves free (A and ISO two each, X four), and the
script stops if a pin has fewer (duqshift/route.py, Router.check_pins). The first drawn cell
was 6 sites wide and left no free track on any pin, because its own risers and jumpers lay over
them. At 6 sites each lane between the NMOS and PMOS has three usable tracks, which is not
enough for six free crossings and the riser landings, so the cell grew by one site.

## duq_div2q_1

duq_div2q_1 divides CLK by two and gives four phases a quarter of their period apart, each at
50% duty. It is a ring of two differential static latches, 58 thin-oxide devices on VDD.

| Port | Direction | Level |
|---|---|---|
| CLK | input, with equal edges and 50% duty at the pin for the quad figures: drive it from sg13g2_buf_2 or stronger, because from sg13g2_buf_1 quad_phase and quad_width fail at tt (CLK drive, below) | VDD |
| Q0, Q90, Q180, Q270 | outputs, phases at half the CLK rate | VDD |
| VDD | supply | 1.2 V |
| VSS | ground | |

### Operation

![duq_div2q_1 schematic](pictures/duq_div2q_1_schematic.svg)

Latch A (nodes iqa and iqa_n) is open while CLK is high and takes the complement of latch B, and
latch B (iqb and iqb_n) is open while CLK is low and takes latch A. Each node is written by its
own clocked inverter, so that both nodes of a latch move at the same clock edge, one rising and
one falling. A clocked inverter is two half stacks in parallel, each an NMOS pair (clock next to
the output, data next to VSS) and a PMOS pair. A weak cross-coupled keeper (0.3 / 0.45 um) holds
the nodes while the latch is closed. Q0 = iqa, Q180 = iqa_n, Q90 = iqb and Q270 = iqb_n, each
through an identical inverter (1.0 / 2.0 um) from the opposite node.

The cell makes its own clocks from CLK. ck comes through two inverters, the first one small
(M1, M2, 0.3 / 0.45 um) and ckb through three inverters of the second one's size (M5 to M10), so
that both clocks have the same last stage and arrive together. A pass gate in place of the first
two inverters of ckb's path matched as well on the schematic, but its gates tied to the rails
cost more layout than the extra inverter.

There is no reset. With its nodes started apart, the ring settles into its cycle at once. Each
latch also has a state with both nodes equal (iqa = iqa_n), in which both clocked inverters
drive the same level and the keeper sits at its balance point. It is a balance point of the
symmetric circuit: the schematic variant with a pass gate ahead of the last ckb inverter fell
into it at ss and stayed there. The extracted cell is not exactly symmetric, and started with
iqa = iqa_n = 0 and iqb = iqb_n = VDD it was dividing within two output periods, at tt with
CLK at 2000 MHz and at ss at 1000 MHz (tests/test_divider_start.py repeats the tt run). In
silicon, mismatch and noise leave it too. The logic check starts from signoff's `start` state
(iqa = iqb = 0).

### Sizing runs

Each variant was run on the quad bench's circuit: the divider, four NOR gates on adjacent phase
pairs with 10 fF each, CLK at 2000 MHz with 50 ps edges and an ideal 50% duty, at tt (1.2 V,
25 C) and ss (1.08 V, 125 C), in ngspice 45 with the kit's models. The schematic runs measure
the worst spacing error of the four phases in degrees, the worst width error in points of the
period and the least gap at mid-swing, and the skew of each latch's output pair (Q0 rise minus
Q180 fall at the same edge, and Q90 against Q270). Widths are NMOS / PMOS in um, for a device or
for one half stack.

| Variant | tt phase / width / gap | tt skew A / B (ps) | ss phase / width / gap | ss skew A / B (ps) |
|---|---|---|---|---|
| first: ckb through a pass gate after the first inverter, stacks 0.74 / 1.12, keeper 0.15 / 0.15 um at L = 0.5 um, outputs 0.74 / 1.12 | 5.7 / 3.0 / -15.2 | -14.7 / -15.5 | 19.6 / 4.8 / -101.9 | -70.2 / 32.7 |
| pass gate 0.3 / 0.45 | 0.3 / 3.2 / -31.4 | -28.9 / 1.9 | 25.0 / 3.9 / -107.9 | -87.0 / 44.6 |
| pass gate ahead of the last inverter, 0.5 / 0.75, outputs 1.0 / 2.0 | 0.9 / 0.8 / 5.1 | -35.5 / -39.6 | stays with both nodes of a latch equal | |
| and keeper 0.3 / 0.45 um at L = 0.13 um | 0.3 / 1.1 / -11.9 | -20.5 / -22.6 | 0.4 / 2.7 / -27.8 | -22.6 / -26.8 |
| clocked keepers of 0.3 / 0.45 um instead | 1.5 / 0.2 / -4.0 | -26.3 / -33.0 | loses its state | |
| stack PMOS 1.5, keeper 0.3 / 0.45 | 0.5 / 2.8 / -28.6 | -3.8 / -6.2 | 0.9 / 5.7 / -58.1 | 1.8 / -3.3 |
| and NOR 0.9 / 1.5 (the stand-in NOR) | 0.5 / 0.5 / 3.3 | -5.2 / -7.6 | 0.9 / 0.1 / -1.7 | -2.4 / -7.4 |
| as drawn first, two half stacks of 0.37 / 0.75 | 0.1 / 0.5 / 3.7 | -4.2 / -5.3 | 0.3 / 0.1 / -1.4 | -0.7 / -3.7 |
| ckb through three inverters, first ck inverter 0.3 / 0.45 | 1.8 / 1.1 / 2.9 | -8.2 / -4.7 | 0.9 / 0.5 / -2.3 | -7.9 / -0.7 |
| first ck inverter 0.4 / 0.6 | 0.8 / 1.1 / -0.1 | -10.6 / -1.5 | 1.0 / 0.4 / -6.7 | -11.4 / 4.2 |
| first ck inverter 0.3 / 0.45, the drawn NOR (0.37 / 1.15) | 1.8 / 1.5 / 6.8 | -8.7 / -5.2 | 0.6 / 1.2 / 4.3 | -8.4 / -1.6 |

Three things came out of these runs. The NOR's falling delay has to be short enough against its
rising one, or the phases overlap: its NMOS sets the gap more than the divider does. Clocked
keepers, which never fight the write, let the ring lose its state at ss, because a node that is
half written when the latch closes is then held where it is. And the skew of an output pair
follows the balance of the clock edges that open a latch, which a pass gate could not hold over
both corners.

### After extraction

The quad bench (doc/benches.md) gives these figures on the extracted cells. Each row is one
layout, and each changed only what its first column says.

| Layout | tt phase / width / gap | tt skew A / B (ps) | ss | 3 sigma of phase error, 30 samples at tt |
|---|---|---|---|---|
| first: stacks 0.37 / 0.75, outputs 1.0 / 2.0, columns in the order clocked inverters, keepers, outputs | 4.32 / 1.91 / 5.55 | -13.1 / -9.8 | divides by six | 9.46 |
| stacks 0.5 / 1.0, outputs 0.74 / 1.5 | 4.04 / 1.88 / 6.67 | -12.8 / -10.8 | skips clock edges | |
| columns mirror-symmetric about the keepers | 4.29 / 1.79 / 6.20 | -12.9 / -11.6 | skips clock edges | |
| clock trunks moved off the tracks next to the latch nodes | 1.56 / 1.02 / 7.05 | -7.4 / -7.0 | skips clock edges | 5.22 |
| outputs 1.48 / 3.0 in four fingers (18.72 um wide), with duq_nor25_1 at 0.41 um NMOS | 1.07 / 1.70 / 12.97 | -6.4 / -6.2 | skips clock edges | 6.52 |
| outputs 1.0 / 2.0 in two fingers, with duq_nor25_1 at 0.415 um NMOS (drawn) | 1.37 / 1.55 / 12.31 | -6.6 / -6.2 | skips clock edges | 5.25 |

The phase error after extraction came from coupling, not from the order of the columns. Each
latch node's Metal3 trunk lay next to one clock trunk (iqa_n next to ckb, iqb_n next to ck) and
its partner's did not, so one node of each pair was pulled by a clock edge. Moving the clock
trunks one track out made the two nodes' surroundings alike and took the error from 4.3 to 1.6
degrees at tt. The last two rows size the output inverters and the NOR against mismatch
(duq_nor25_1, Against mismatch), which widens the gap and, with it, the width error.

#### CLK drive

The quad bench drives CLK with an ideal source, straight 50 ps edges and exactly 50% duty at
mid-swing. Unequal rising and falling edges shift the ck and ckb paths differently and move the
spacings, and every phase's width follows its spacing. `make clk-drive` runs the quad bench at
tt with CLK from an extracted kit buffer through 5 fF of wire, the buffer's source trimmed until
CLK is high for half the period at mid-swing (Benches, Phase path at VDDH). It gave:

| CLK from | CLK rise / fall, 20 to 80% (ps) | Phase error (degrees) | Width error (points) | Least gap (ps) |
|---|---|---|---|---|
| ideal source (the quad bench) | 30 / 30 | 1.37 | 1.55 | 12.31 |
| sg13g2_buf_1 | 50.9 / 39.5 | 3.65 | 2.25 | 11.39 |
| sg13g2_buf_2 | 30.6 / 28.5 | 2.36 | 1.83 | 12.51 |
| sg13g2_buf_4 | 25.0 / 21.3 | 2.29 | 1.79 | 12.58 |
| sg13g2_buf_8 | 17.1 / 18.2 | 1.45 | 1.54 | 12.44 |
| sg13g2_buf_16 | 14.9 / 16.1 | 1.34 | 1.54 | 12.39 |

sg13g2_buf_2 is the weakest kit buffer with which the quad rows hold (3 degrees, 2 points, 0 ps).
From sg13g2_buf_1 the phase error and the width error fail.

#### At ss

At ss the extracted divider does not run at 2000 MHz. With the output inverters of 0.74 / 1.5
um, CLK to ck took about 175 ps there and a latch node switched about 170 ps after its clock
edge, so a latch is not written within the 250 ps that it is open. The div2q_fmax bench gives
1500 MHz at ss and 2500 MHz at tt on its 500 MHz grid, the same as sg13g2_dfrbp_1 wired as a
divider, and the Liberty's search on a 100 MHz grid finds 1600 and 2700 MHz (Characterisation,
Clocked cells). The output inverters load the latch nodes. With 0.74 / 1.5 um the search found
1700 and 2800 MHz, and with 1.48 / 3.0 um 1400 MHz at ss. The quad rows at ss stand pending with
this figure.

### Speed at ss

A study on the extracted cell looked for sizes that let the divider run at 2000 MHz at ss. Each
variant below was drawn, checked in drc and lvs, extracted and run through the quad and
div2q_fmax benches. None divides at 2000 MHz at ss.

| Variant | quad at tt: phase / width / gap | quad at ss, 2000 MHz | div2q_fmax tt / ss (MHz) |
|---|---|---|---|
| first drawn: output inverters 0.74 / 1.5 um, duq_nor25_1 at 0.37 um NMOS | 1.56 / 1.02 / 7.05 | skips clock edges | 2500 / 1500 |
| clock inverters M3/M4, M7 to M10 at 1.0 / 2.0 um and M1/M2 at 0.3 / 0.6 um, keepers 0.3 / 0.3 um, output inverters 0.9 / 1.5 um | 1.69 / 1.23 / 6.70 | skips clock edges | 3000 / 1500 |
| the same with a second clocked inverter column beside each (22.08 um wide) | 2.22 / 1.14 / 3.55 | skips clock edges | 3000 / 1500 |
| first drawn sizes, with each band's clock trunk between the two node trunks of its latch | 1.56 / 1.62 / 7.79 | skips clock edges | 2500 / 1500 |
| drawn: output inverters 1.0 / 2.0 um, duq_nor25_1 at 0.415 um NMOS | 1.37 / 1.55 / 12.31 | skips clock edges | 2500 / 1500 |

The Liberty states the limit as the min_period of CLK (Characterisation, Clocked cells), which
OpenSTA checks, so a 2000 MHz clock at ss is flagged. The shortest single CLK pulses at ss (239
ps high and 242 ps low at the fastest slew) fit in the 250 ps half period of that clock, because
a lone pulse has a nanosecond to settle, where continuous clocking gives the latch no time past
the next edge.

At ss a latch node crosses mid-swing about 165 ps after ck, with the drawn clock inverters or
with stronger ones, and reaches its rail only after about 300 ps, longer than the 250 ps for
which the latch is open. The clocked inverters already have the widest fingers that a row holds
with two lanes (0.5 um NMOS, 1.0 um PMOS). Each latch node carries about 20 fF, of which about 8
fF is wiring, and 2.1 fF of that lies between iqa and iqa_n, whose trunks are neighbours and
switch in opposite directions. A second column of clocked inverters added its own wiring and
gained little, and a clock trunk between the two nodes' trunks, which takes their coupling to
each other away, gave nothing at ss and a wider width error at tt. Runs on the extracted netlist
with its capacitances scaled point the same way: halving the wiring on the latch nodes did more
than any size. A keeper NMOS under 0.3 um cannot hold a contact in this row, and narrower
keepers in those runs let the ring fail at ss. The drawn cell keeps the clock and latch sizes of
the first drawn one, which gave the best tt figures of these, and the next layout must shorten
the latch nodes' wiring.

### Layout

![duq_div2q_1 layout](pictures/duq_div2q_1.png)

Latch A fills the lower row and latch B the upper, mirrored about the VDD rail, with their
columns at the same x. The clock inverters stand at the left, ck's in the lower row and ckb's in
the upper, with the CLK pin in the lower row's outer lane. Each row then holds, left to right, an
output inverter, a clocked inverter, the two keeper inverters, the other clocked inverter and
the other output inverter, mirror-symmetric about the keepers. A clocked inverter is one
four-finger PCell (output strips at both ends, clock fingers next to them, data fingers in the
middle). Its output strips are joined on Metal2, so that its clock contacts can run out along
the lanes on Metal1 to stubs on either side. Each latch node has one Metal3 trunk in its own
row's band, each clock one trunk in each band, and the data contacts reach the other row's
trunks on Metal2 stubs that pass each other half a pitch apart.

The cell is 35 sites wide (16.80 x 7.56 um, 127.01 um2, which is also what signoff measures at
its bounding box). sg13g2_dfrbp_1, one flip-flop with reset, is 13.92 x 3.78 um (52.62 um2), so
the divider with its own clocks and four output inverters takes 2.4 times the area of the kit
flip-flop that the div2q_fmax bench runs beside it.

## duq_nor25_1

duq_nor25_1 is the NOR2 that cuts two adjacent quadrature phases of the divider into one 25%
phase. It has thin-oxide devices only, on VDD.

| Port | Direction | Level |
|---|---|---|
| A | input | VDD |
| B | input | VDD |
| Y | output, Y = !(A \| B) | VDD |
| VDD | supply | 1.2 V |
| VSS | ground | |

![duq_nor25_1 schematic](pictures/duq_nor25_1_schematic.svg)

The cell is two NOR halves in parallel, one in each row. Each half has a 0.415 um NMOS on each
input and a stack of two 1.15 um PMOS, all 0.13 um long, 8 devices in all. The lower stack has
A next to VDD (M3) and B next to Y (M4), and the upper stack has them the other way round (M7 on
B, M8 on A). When one input falls with the other low, Y rises through one stack whose inner node
sits at VDD and one whose inner node starts at 0 V, whichever input it was, so A and B see the
same devices and the rising delay does not depend on which input fell last. Each input drives
0.83 um of NMOS (0.74 um in sg13g2_nor2_1) and 2.3 um of PMOS.

### Sizing runs

These runs sized the first drawn cell, with 0.37 um NMOS, on a ramp. Its NMOS was widened to
0.415 um later, against mismatch in the quad bench (Against mismatch).

Four of these cells make the four phases, and each phase ends on a rising input and the next
begins on a falling one, so the phases separate at mid-swing by d, the rising delay of Y minus
its falling delay. We measured d on one input at a time with the other held low, in ngspice 45
with the kit's models, each edge a straight 50 ps ramp (0 to 100%) and 10 fF on Y. The schematic
runs use the exported CDL, which carries no drain areas, and the extracted runs use the netlist
of `signoff extract` of the drawn variant. The widths are those of each device, NMOS / PMOS. The
input capacitance is the charge drawn from the input source over a rising edge at tt, divided by
VDD.

| NMOS / PMOS (um) | Netlist | d of A / B, tt (ps) | d of A / B, ss (ps) | A rise / fall, tt (ps) | A rise / fall, ss (ps) | C(A) / C(B) (fF) |
|---|---|---|---|---|---|---|
| 0.30 / 1.12 | schematic | -3.70 / -3.70 | -11.43 / -11.43 | 59.8 / 63.5 | 88.3 / 99.7 | 5.35 / 5.35 |
| 0.37 / 0.85 | schematic | 19.59 / 19.59 | 27.72 / 27.72 | 72.0 / 52.4 | 107.7 / 80.0 | 4.70 / 4.70 |
| 0.37 / 0.85 | extracted | 24.65 / 23.95 | 35.61 / 34.45 | 83.5 / 58.8 | 127.1 / 91.4 | 6.55 / 5.84 |
| 0.37 / 1.0 | schematic | 10.92 / 10.92 | 13.64 / 13.64 | 65.1 / 54.2 | 96.8 / 83.1 | 5.24 / 5.24 |
| 0.37 / 1.0 | extracted | 14.42 / 13.99 | 18.96 / 18.27 | 74.9 / 60.5 | 113.3 / 94.3 | 6.98 / 6.32 |
| 0.37 / 1.12 | schematic | 5.32 / 5.32 | 4.52 / 4.52 | 60.9 / 55.6 | 90.2 / 85.7 | 5.67 / 5.67 |
| 0.37 / 1.12, first layout | extracted | 7.42 / 6.49 | 7.78 / 6.58 | 67.2 / 59.8 | 101.1 / 93.3 | 7.64 / 6.04 |
| 0.37 / 1.12 | extracted | 7.91 / 7.64 | 8.35 / 7.92 | 69.8 / 61.8 | 105.1 / 96.8 | 7.37 / 6.74 |
| 0.37 / 1.15, first drawn | schematic | 4.05 / 4.05 | 2.46 / 2.46 | 60.0 / 56.0 | 88.7 / 86.3 | 5.77 / 5.77 |
| 0.37 / 1.15, first drawn | extracted | 6.46 / 6.21 | 5.97 / 5.60 | 68.7 / 62.2 | 103.4 / 97.4 | 7.47 / 6.85 |
| 0.37 / 1.16 | schematic | 3.64 / 3.64 | 1.79 / 1.79 | 59.7 / 56.1 | 88.3 / 86.5 | 5.81 / 5.81 |
| 0.37 / 1.16 | extracted | 5.99 / 5.75 | 5.20 / 4.84 | 68.3 / 62.3 | 102.8 / 97.6 | 7.51 / 6.89 |
| 0.37 / 1.2 | schematic | 2.05 / 2.05 | -0.82 / -0.82 | 58.6 / 56.6 | 86.5 / 87.3 | 5.95 / 5.95 |
| 0.37 / 1.2 | extracted | 4.16 / 3.96 | 2.21 / 1.92 | 67.0 / 62.8 | 100.7 / 98.5 | 7.67 / 7.05 |
| 0.37 / 1.3 | schematic | -1.64 / -1.64 | -6.84 / -6.84 | 56.1 / 57.8 | 82.6 / 89.4 | 6.31 / 6.31 |
| 0.40 / 1.2 | schematic | 5.31 / 5.31 | 4.92 / 4.92 | 59.1 / 53.8 | 87.3 / 82.3 | 6.09 / 6.09 |
| 0.40 / 1.24 | schematic | 3.81 / 3.81 | 2.47 / 2.47 | 58.0 / 54.2 | 85.6 / 83.1 | 6.23 / 6.23 |
| 0.40 / 1.24 | extracted | 6.14 / 5.91 | 5.93 / 5.58 | 66.3 / 60.2 | 99.7 / 93.7 | 8.00 / 7.39 |
| 0.40 / 1.26 | schematic | 3.08 / 3.08 | 1.29 / 1.29 | 57.5 / 54.4 | 84.8 / 83.5 | 6.30 / 6.30 |
| 0.40 / 1.26 | extracted | 5.33 / 5.11 | 4.59 / 4.26 | 65.8 / 60.5 | 98.9 / 94.3 | 8.13 / 7.50 |
| 0.42 / 1.26 | schematic | 5.09 / 5.09 | 4.81 / 4.81 | 57.8 / 52.7 | 85.3 / 80.5 | 6.39 / 6.39 |
| 0.45 / 1.23 | schematic | 8.92 / 8.92 | 11.38 / 11.38 | 59.0 / 50.1 | 87.2 / 75.8 | 6.42 / 6.42 |

d follows the ratio of PMOS to NMOS width. Near the first drawn sizes extraction adds 2 to 4 ps to
it, more at ss, because it lengthens the rising delay more than the falling one (8.6 against 6.2
ps at tt for those sizes). On the extracted netlists d falls by about 47 ps per um of PMOS at
tt and 77 ps per um at ss. We first drew 0.37 / 1.15 um, which gives 6.2 to 6.5 ps at tt and
5.6 to 6.0 ps at ss. The 0.40 um NMOS with 1.24 um PMOS gives the same d and a falling delay 2
ps shorter, for 7% more input load. Each row holds an NMOS and a PMOS finger with two Metal1 lanes
between them, which leaves room for at most 1.68 um of both together, so a 0.42 um NMOS cannot
have the PMOS that its d asks for.

In the first drawn layout the Y riser stood on the track next to A's riser only. A then coupled
0.97 fF to Y against 0.09 fF for B, and A's delays were 4 ps longer than B's. With the Y riser
between the two risers (the first drawn cell) A couples 1.13 fF to Y and B 0.80 fF, and A is about
1 ps slower than B on both edges. A carries 2.35 fF of wiring against 2.01 fF for B, because its
riser starts in the outer lane.

On the same bench, with both cells extracted (the first drawn duq_nor25_1), the falling drive
nearly matches sg13g2_nor2_1 and the rising drive is twice as strong. The falling delay is 15 ps
longer at 10 fF while its slope is within 5% of the kit's, so the difference lies in the cell's
own load on Y and the wider PMOS that the input turns off, not in its drive.

| Cell, tt | A to Y rise / fall at 10 fF (ps) | Rise / fall slope from 10 to 40 fF (ps/fF) | C(A) in Liberty (fF) |
|---|---|---|---|
| duq_nor25_1, first drawn | 68.7 / 62.2 | 2.83 / 2.31 | 7.48 |
| sg13g2_nor2_1 | 94.4 / 46.9 | 5.76 / 2.21 | 3.04 |

In the Liberty built with the drawn cell (0.415 um NMOS), at an input slew of 0.3294 ns and 64.8
fF on Y, A to Y takes 325.2 / 305.5 ps (rise / fall) at tt and 455.9 / 417.6 ps at ss, against
528.9 / 343.8 and 774.1 / 469.1 ps for sg13g2_nor2_1 in the kit's Liberty, and C(A) is 7.67 fF
at tt.

### Driven by an inverter

The ramp is an ideal source. In the quad bench each divider output drives one input of two NOR
gates through a buffer of about sg13g2_inv_1 size, and d then comes out much smaller. We drove A
of one extracted cell and B of another from one kit inverter, itself driven by a 50 ps ramp, with
the other inputs low and 10 fF on each Y. The edge is the driver's output from 20% to 80% at tt,
where the 50 ps ramp has 30 ps.

| PMOS (um) | Driver | Driver's rise / fall, tt (ps) | d of A / B, tt (ps) | d of A / B, ss (ps) |
|---|---|---|---|---|
| 1.15, first drawn | 50 ps ramp | 30 / 30 | 6.46 / 6.21 | 5.97 / 5.60 |
| 1.15, first drawn | sg13g2_inv_1 | 50.5 / 36.9 | -9.21 / -9.38 | -18.06 / -18.27 |
| 1.15, first drawn | sg13g2_inv_2 | 26.2 / 19.4 | -1.51 / -1.76 | -6.75 / -7.08 |
| 1.15, first drawn | sg13g2_inv_4 | 16.7 / 12.8 | 2.73 / 2.44 | -0.68 / -1.08 |
| 1.0 | sg13g2_inv_1 | 47.2 / 34.3 | -0.24 / -0.58 | -3.79 / -4.28 |
| 1.0 | sg13g2_inv_2 | 24.8 / 18.3 | 7.13 / 6.68 | 7.12 / 6.46 |
| 0.85 | sg13g2_inv_1 | 44.3 / 32.0 | 10.94 / 10.33 | 14.05 / 13.12 |
| 0.85 | sg13g2_inv_2 | 23.6 / 17.4 | 18.04 / 17.28 | 24.64 / 23.48 |

The inverter's rise is slower than its fall, which lengthens the NOR's falling delay, but the
edge rate alone does not explain the drop: sg13g2_inv_4, whose edges are faster than the ramp,
still takes 3.7 ps off d at tt and 6.7 ps at ss. With the first drawn sizes and inv_1 buffers the
phases would overlap. The size therefore depends on the divider's output buffers. With buffers
of sg13g2_inv_2 size, 1.0 um PMOS gives 7 ps at both corners, and with sg13g2_inv_1 the PMOS for
a d of a few ps lies between 0.85 and 1.0 um. The divider's output inverters (1.0 / 2.0 um,
between sg13g2_inv_1 and sg13g2_inv_2) drive the drawn cell in the quad bench, which prints the
d of each NOR (Benches, Quadrature phases).

The specification's corners are tt and ss. At the corners of make corners, on the ramp bench and
the extracted netlist of the first drawn cell, d of A is 1.5 ps at ff and -40 C, -1.6 ps at ff
and 125 C, -11.3 and -14.4 ps at sf, 12.8 and 11.9 ps at fs (-40 and 125 C), and 8.9 ps at ss
and -40 C. It follows the N to P skew, as the rise and fall of any static NOR do.

### Against mismatch

Each chip is a mismatch sample, and quad_gap_mismatch asks that the least gap between phases,
over 30 samples at tt, stays at or above 0 ps at 3 sigma below its mean. The gap after a phase
is the NOR's d less the skew of the latch pair that ends it (Benches, Quadrature phases). With
the drawn cells it is 12.31 ps at nominal, and over the samples its mean is 8.71 ps and its sigma
2.81 ps, so 3 sigma below the mean lies at 0.28 ps and the row is met with little to spare. No
sample overlaps, and the least gap is 2.08 ps. The margin rests on those 30 seeds: over seeds 1
to 60 (`python3 -m duqshift.scaled 1:1:1 --samples 60`), which gate nothing, the mean is 8.39 ps
and the sigma 3.19 ps, so 3 sigma below the mean lies at -1.19 ps, and one sample overlaps.

The first drawn cells, with 0.37 um NMOS in the NOR and output inverters of 0.74 / 1.5 um, read
7.05 ps at nominal, a mean of 3.27 ps and a sigma of 3.14 ps, so -6.15 ps, and 6 samples
overlapped.

`make mismatch-study` (duqshift/scaled.py) runs the quad bench, with signoff's mismatch sections
and seeds 1 to 30, and the chain bench at both corners and both VDDH on copies of the extracted
netlists with device widths scaled. Drain areas and wiring stay as extracted. The first column
gives the factors on the NOR's NMOS, its PMOS and the divider's output inverters. Run at commit
309ac0a on the first drawn cells, where 1:1:1 read as in signoff run, it gave this table in 48
minutes with `JOBS=6`:

| NMOS:PMOS:outputs | Phase / width / gap at tt | Gap over mismatch: mean, sigma, mean less 3 sigma, samples under 0 (ps) | Phase error over mismatch, 3 sigma (degrees) | Chain phase at tt (degrees) | Chain width at tt, tt 3.6 V, ss, ss 3.6 V (points) |
|---|---|---|---|---|---|
| 1:1:1 | 1.56 / 1.02 / 7.05 | 3.27, 3.14, -6.15, 6 | 5.22 | 3.19 | 4.49 / 4.06 / 3.22 / 2.63 |
| 2:2:1 | 1.74 / 0.74 / 3.74 | 0.68, 2.71, -7.45, 13 | 5.49 | 3.18 | 4.27 / 3.86 / 3.23 / 2.65 |
| 4:4:1 | 1.70 / 0.61 / 2.43 | -1.04, 3.05, -10.18, 18 | 6.15 | 3.21 | 4.19 / 3.78 / 3.33 / 2.76 |
| 1:1:2 | 1.12 / 1.10 / 7.21 | 3.33, 2.59, -4.45, 3 | 5.04 | 2.92 | 4.49 / 4.06 / 3.10 / 2.49 |
| 2.5:2:1 | 1.76 / 1.57 / 11.98 | 8.99, 2.64, 1.05, 0 | 5.56 | 3.56 | 4.89 / 4.42 / 3.55 / 3.05 |
| 2.5:2:2 | 1.30 / 1.49 / 11.22 | 8.55, 2.18, 2.01, 0 | 4.95 | 3.27 | 4.82 / 4.35 / 3.37 / 2.82 |
| 2:1.5:1 | 1.71 / 1.93 / 15.77 | 12.73, 2.70, 4.63, 0 | 5.42 | 3.73 | 5.21 / 4.70 / 3.66 / 3.18 |
| 1.15:1:1 | 1.58 / 1.68 / 13.59 | 10.05, 3.08, 0.82, 0 | 5.25 | 3.51 | 5.00 / 4.52 / 3.48 / 2.96 |
| 1.19:1:1 | 1.58 / 1.83 / 15.13 | 11.64, 3.06, 2.45, 0 | 5.25 | 3.59 | 5.13 / 4.63 / 3.55 / 3.04 |
| 1.2:1:1 | 1.58 / 1.87 / 15.50 | 12.02, 3.05, 2.86, 0 | 5.25 | 3.62 | 5.16 / 4.66 / 3.56 / 3.06 |
| 1.25:1:1 | 1.58 / 2.05 / 17.31 | 13.86, 3.02, 4.80, 0 | 5.26 | 3.72 | 5.31 / 4.80 / 3.64 / 3.15 |
| 1.08:1:2 | 1.11 / 1.45 / 10.73 | 6.99, 2.57, -0.73, 0 | 5.04 | 3.07 | 4.77 / 4.31 / 3.25 / 2.67 |
| 1.1:1:2 | 1.11 / 1.53 / 11.55 | 7.84, 2.57, 0.14, 0 | 5.04 | 3.11 | 4.83 / 4.37 / 3.29 / 2.72 |
| 1.05:1:3 | 1.52 / 1.35 / 8.72 | 4.65, 2.45, -2.72, 0 | 5.39 | 2.78 | 4.62 / 4.18 / 3.13 / 2.52 |

Larger NORs lower the sigma by about 0.4 ps at twice the width and not at four times the width,
and larger output inverters by about 0.5 ps. What moves the figure is the nominal gap, which
follows d, and d follows the ratio of NMOS to PMOS. Every picosecond of gap is taken from the
widths of the 1.2 V phases, about 0.1 point a picosecond at the quad clock, and duq_isolo_1 and
duq_lsup_1 pass the narrower phases on to VDDH, where the chain width rows are already missed.
Wider NMOS alone (1.15 to 1.25:1:1) meet the row only with 11 to 18% more chain width at tt, and
a NOR of 0.44 um NMOS (about 1.19:1:1), drawn and extracted, read 3.14 ps in signoff run and 5.15
points in the chain bench at tt.

Larger output inverters cost less width, but the latch nodes drive them, and the divider's rate
at ss is already short of 2000 MHz (duq_div2q_1, At ss). Drawn at twice the width in four
fingers, which made the divider 18.72 um wide, with 0.41 um NMOS in the NOR, they met the row at
1.09 ps in signoff run, but the Liberty's rate at ss fell from 1700 to 1400 MHz,
quad_phase_mismatch rose from 5.22 to 6.52 degrees and the chain width at tt to 4.98 points. The
drawn output inverters are 1.0 / 2.0 um in two fingers, the widest fingers of the divider's rows,
so the cell keeps its footprint, and its rate at ss is 1600 MHz. On the cells so drawn, `make
mismatch-study` now scales the NOR's NMOS to 0.37, 0.41, 0.415 and 0.42 um (about 10 minutes
with `JOBS=6`), and its 1:1:1 row is the drawn cells as signoff run reads them:

| NMOS:PMOS:outputs | Phase / width / gap at tt | Gap over mismatch: mean, sigma, mean less 3 sigma, samples under 0 (ps) | Phase error over mismatch, 3 sigma (degrees) | Chain phase at tt (degrees) | Chain width at tt, tt 3.6 V, ss, ss 3.6 V (points) |
|---|---|---|---|---|---|
| 0.892:1:1 | 1.36 / 1.02 / 7.05 | 3.27, 2.91, -5.45, 7 | 5.23 | 3.11 | 4.50 / 4.06 / 3.16 / 2.56 |
| 0.988:1:1 | 1.37 / 1.49 / 11.76 | 8.15, 2.82, -0.31, 0 | 5.25 | 3.33 | 4.86 / 4.39 / 3.36 / 2.81 |
| 1:1:1 | 1.37 / 1.55 / 12.31 | 8.71, 2.81, 0.28, 0 | 5.25 | 3.36 | 4.91 / 4.43 / 3.38 / 2.84 |
| 1.012:1:1 | 1.38 / 1.60 / 12.85 | 9.26, 2.80, 0.85, 0 | 5.25 | 3.39 | 4.95 / 4.47 / 3.41 / 2.87 |

The drawn NMOS is 0.415 um. In these copies 0.41 um leaves the row unmet, and 0.42 um takes the
chain width at tt to 4.95 points, against 4.91 for the drawn cells and 4.49 for the first drawn
ones. The other candidate of the first table that met the row, a NOR twice the size on doubled
output inverters (2.5:2:2), needs the same doubled inverters and loses the same rate at ss. It
was not drawn.

### Layout

![duq_nor25_1](pictures/duq_nor25_1.png)

The cell is 2.88 um wide (6 sites), 21.77 um2 against 7.26 um2 for sg13g2_nor2_1 (1.92 x 3.78
um). Each row holds one column, a two-finger NMOS under the two-finger PMOS stack on the same two
poly stripes, and the upper row is the lower one mirrored about the VDD rail with A and B
exchanged. The A pin lies in the lower row's outer lane and the B pin in its inner lane. Both
risers end on the gate contacts in the upper row's inner lane, where A runs on Metal1 under the
Y riser to its own. Y crosses the rail on a Metal2 riser over the Y drains of both stacks, the
lower NMOS drains join it on a Metal2 jumper, and the upper ones run onto the Y pin in the upper
row's outer lane. The Y riser meets the jumper on Metal2 alone, because a via of its own beside
the jumper's would merge with it (V1.a).

The pins have three (A), two (B) and four (Y) free Metal2 tracks. Y crosses every lane on a
track of its own, each pin needs two more tracks in one lane, and each input needs a riser end in
each row. At 5 sites a lane has four usable tracks, which leaves no lane for the third pin, so
the cell is 6 sites wide although its devices would fit in 5. It is clean in drc, lvs and
abutment (`signoff run --only drawn`) and in `make abut-flipped`.

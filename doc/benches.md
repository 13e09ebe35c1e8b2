# Benches

Five groups of rows of the specification are judged by benches of our own: the toggle rate of
each shifter, the quadrature phases, the rate of the divider, the terminal voltages of every
device, and the own check that every gate on a net that can reach 3.3 V is thick. signoff runs them as command benches on the netlists that it extracts,
and passes the corner, the supplies and the parameters of the specification (ramp_ps,
unit_load_ff) in the environment. Each run works in its own folder with one ngspice process at a
time on one thread.

| Bench | Module | Cells | Prints |
|---|---|---|---|
| toggle_CELL | duqshift/toggle.py | duq_lsup_1, duq_lsdn_1, sg13g2_buf_1, _2, _4 | fmax_mhz, duty_error_pct, delay_rise_ps, delay_fall_ps, skew_ps, min_pulse_ps |
| quad | duqshift/quad.py | duq_div2q_1, duq_nor25_1 | each phase's position, spacing, width, gap and NOR d, pair_a_skew_ps, pair_b_skew_ps, nor_d_ps, phase_error_deg, width_error_pct, gap_min_ps |
| div2q_fmax | duqshift/divider.py | duq_div2q_1, sg13g2_dfrbp_1 | clk_max_mhz, reference_clk_max_mhz |
| soa | duqshift/soa.py | duq_lsup_1, duq_lsdn_1 | lsup_1_lv_max_v, lsup_1_hv_share, and the same for lsdn_1 |
| hvgate | duqshift/hvgate.py | duq_lsup_1, duq_lsdn_1 | duq_lsup_1, duq_lsdn_1 (count of offenders) |

duq_isolo_1 has thin-oxide devices only and no toggle row, so no bench of ours runs on it. The
switching point of duq_lsdn_1 comes from a DC sweep (duqshift/switching.py), described with the
cell in the design notes.

## Toggle rate

A is driven by a 50% square wave between 0 V and the supply of its own level, with straight
edges of ramp_ps (50 ps), so that the high time at mid-swing is exactly half the period. X
carries unit_load_ff (10 fF) per drive unit. The cell first runs for 8 cycles that are not
judged, and then 4 cycles are judged. In each judged cycle X must cross half of its own supply
rising within one period of the input's rise and falling within one period of its fall, with no
other crossing in between, and it must peak above 90% and come back below 10% of its supply.
The duty error of a cycle is the distance of its high time from half the period, in points of
the period, and the run's duty error is the largest over the judged cycles. It must stay within
the max of the cell's duty row (lsup_1_duty, 5 points). The kit buffers are judged against the
duty row of the shifter of the same drive, so that both are held to the same limit. For
duq_lsdn_1, A swings to VDDH and X to VDD, so the same code judges a shifter down.

The delays are the means over the judged cycles, from A at half its supply to X at half its
own, and skew_ps is the rising delay less the falling one.

The rate is taken on a fixed grid, because pass and fail are not monotonic in frequency near
the rate. The grid runs in steps of 100 MHz from 100 to 400 MHz, 50 MHz to 1000 MHz, 100 MHz to
2000 MHz, 250 MHz to 4000 MHz and 500 MHz to 9000 MHz. The bench stops if a fmax limit of the
specification is not a grid point. Points are run from the bottom up, four to one ngspice
process, and the scan ends at the first point that fails. The rate is the last point below it,
which passed together with every point below. A point whose rising or falling delay moved by
half a period or more from the one at the lowest point is judged failed, because its output
edges would then be paired with the wrong input edges.

A run's largest time step is a 40th of its period and its length 14.5 periods, so a 100 MHz
point costs no more than a 1 GHz one.

min_pulse_ps comes from one more run at the rate. After the same 8 cycles, A gives 20 pulses
whose width falls from half a period in steps of a 40th of the period, each followed by one
period low. The figure is the shortest width for which that pulse and every longer one took X
above 90% and back below 10% before the next pulse. Its resolution is a 40th of the period at
the rate (26 ps at 950 MHz).

### Settling

Near its rate, duq_lsup_1 takes several cycles to reach a periodic state, because its delayed
nodes n1d and n2d start from DC. The rising delays of each cycle at 950 MHz and tt on the
extracted netlist of the first drawn cell (Design notes, Speed after extraction), in a run of
the bench with a hundredth of the period as its step, were 917 ps, lost, 880, 598, 466, 852, 754, 778, 771, 774, 773 and 773 ps, and
at 900 MHz the cell settled from the third cycle on. A run judged from its fourth cycle would
have judged delays of 598 and 466 ps against a settled 773 ps, so 8 cycles are let pass.

### Checks of the method

Time step. The runs of the first drawn duq_lsup_1 at 850, 900 and 950 MHz (tt) and of
sg13g2_buf_1 at 5000 and 5500 MHz, at a 40th of the period, were repeated with a thousandth of
the period as the largest step. The delays agreed within 2.3 ps (0.3%) and the duty errors
within 0.09 points.

Second simulation. tests/test_toggle.py runs the bench on sg13g2_buf_1 at tt and repeats the
rate and the next grid point in a separate deck at ten times finer steps, judged by ngspice's
own measures. The delays agree within 2%, X reaches 90% in every judged cycle at the rate, and
the next grid point fails there too. The same test repeats the shortest pulse (91 ps at 5500
MHz) as a single pulse after the 8 cycles, at a thousandth of the period. X peaks at 92.1% of
VDD, and for a pulse one step shorter (86 ps) at 89.4%. The synthetic waveforms of the same file
hold the swing, duty and grid rules to their limits.

### Results

duq_lsup_1 and the kit buffers in the CI run of commit f58c3fa (CI time), on their extracted
netlists. The buffers run at VDD, the shifter from VDD to VDDH. Delays are in ps.

| Cell | Corner | Rate (MHz) | Rise / fall | Skew | Duty error (points) | Shortest pulse (ps) |
|---|---|---|---|---|---|---|
| duq_lsup_1 | tt | 1100 | 689 / 684 | 4 | 0.5 | 432 |
| duq_lsup_1 | ss | 600 | 1136 / 1157 | -21 | 1.7 | 750 |
| duq_lsup_1 | tt, VDDH 3.6 V | 1100 | 647 / 654 | -7 | 0.8 | 432 |
| duq_lsup_1 | ss, VDDH 3.6 V | 600 | 1008 / 1074 | -66 | 4.0 | 750 |
| sg13g2_buf_1 | tt | 5500 | 73 / 69 | 4 | 2.3 | 91 |
| sg13g2_buf_1 | ss | 3500 | 110 / 105 | 6 | 2.0 | 143 |
| sg13g2_buf_2 | tt | 5500 | 75 / 78 | -3 | 1.8 | 91 |
| sg13g2_buf_2 | ss | 3500 | 115 / 119 | -4 | 1.3 | 143 |
| sg13g2_buf_4 | tt | 3250 | 98 / 84 | 14 | 4.4 | 123 |
| sg13g2_buf_4 | ss | 2000 | 150 / 128 | 22 | 4.5 | 188 |

duq_lsdn_1 in the CI run of commit a210b65, where A swings to VDDH (the corner's, or 3.6 V):

| Cell | Corner | Rate (MHz) | Rise / fall | Skew | Duty error (points) | Shortest pulse (ps) |
|---|---|---|---|---|---|---|
| duq_lsdn_1 | tt | 4000 | 126 / 134 | -8 | 3.2 | 100 |
| duq_lsdn_1 | ss | 2750 | 190 / 201 | -11 | 3.0 | 155 |
| duq_lsdn_1 | tt, A at 3.6 V | 3750 | 130 / 138 | -8 | 3.0 | 93 |
| duq_lsdn_1 | ss, A at 3.6 V | 1600 | 241 / 272 | -31 | 4.9 | 125 |

sg13g2_buf_4 stops on its duty error, because its 40 fF load slows its rising edge more than its
falling one. The others stop on the swing or on an edge that comes a period late.

![duq_lsup_1 at 1100 MHz](pictures/toggle_duq_lsup_1.svg)

The picture shows the four judged cycles of duq_lsup_1 at 1100 MHz and tt, with X's thresholds.

## Quadrature phases (quad)

One deck holds duq_div2q_1 and four duq_nor25_1 on adjacent pairs of its outputs, each NOR
output loaded with unit_load_ff (10 fF). CLK is an ideal square wave at quad_clk_mhz (2000 MHz)
with ramp_ps edges and exactly 50% duty at mid-swing, so the outputs have a period T of 1 ns and
each phase is ideally 250 ps wide. The ring has no reset, so the deck starts it from iqa = iqb =
0 with .ic on the instance's nets (xdut.iqa, iqa_n, iqb, iqb_n). ngspice only warns about an
.ic on a net that does not exist, so the bench stops when its log shows that warning, and the
drawn cell must keep those four net names. 4 output periods are let pass and the next 4 are
judged. The largest time step is T/200 (5 ps).

Phase k is the NOR of the outputs at 90 (k + 1) and 90 (k + 2) degrees, so it starts when
Q(90 k) rises and its complement falls, and it ends when the next output rises.

| Phase | NOR of | Starts on the fall of | Ends on the rise of | Ideal position |
|---|---|---|---|---|
| ph0 | Q90, Q180 | Q180 | Q90 | 0 degrees |
| ph1 | Q180, Q270 | Q270 | Q180 | 90 degrees |
| ph2 | Q270, Q0 | Q0 | Q270 | 180 degrees |
| ph3 | Q0, Q90 | Q90 | Q0 | 270 degrees |

Every time is a crossing of VDD/2, and a judged period runs from one rise of ph0 to the next.

| Figure | Definition | Over the judged periods |
|---|---|---|
| phK_position_deg | rise of phase K after the rise of ph0, in degrees of T | mean |
| phK_spacing_deg | rise of the next phase (ph0 of the next period after ph3) after the rise of phase K, in degrees of T | farthest from 90 |
| phK_width_pct | fall of phase K after its rise, in percent of T | farthest from 25 |
| phK_gap_ps | rise of the next phase after the fall of phase K (negative for an overlap) | least |
| phK_nor_d_ps | rise delay of the NOR, from the fall of the output that starts the phase, less its fall delay, from the rise of the output that ends it | least |
| pair_a_skew_ps, pair_b_skew_ps | rise less fall of the two outputs of latch A (Q0, Q180) or latch B (Q90, Q270) that switch on the same CLK edge | largest magnitude |
| nor_d_ps | least phK_nor_d_ps | |
| phase_error_deg | largest distance of a spacing from 90 degrees | |
| width_error_pct | largest distance of a width from 25%, in points of T | |
| gap_min_ps | least gap | |

We take the phase error from the spacing of consecutive phases, so a phase that comes x degrees
late reads x, and so do the two late phases of a single-ended latch whose complement is x
degrees late. The spacing of Q0 and Q90 follows the high time of CLK, and one point of input
duty error moves it by 1.8 degrees. An error against a grid fitted to all four phases would read
3x/4 and x/2 in those two cases.

The gap after a phase is about its NOR's d less the skew of the latch pair that ends it and
starts the next phase, because that pair's outputs switch on the same CLK edge. The figures of
one run can be checked against each other this way (ph0 at tt below: -29.97 + 15.51 = -14.46
against a gap of -14.40 ps).

The bench stops with an error, and prints no figure, when ph0 rises fewer than 5 times after
settling or not once a period (within T/8), when a phase does not rise and then fall exactly once
in a period-long window that starts T/8 before its ideal rise, when a phase edge has no edge of
the output that causes it within 90 degrees before, when an output does not rise and fall 4 times
each in the judged periods, when the complement of a pair does not switch within 45 degrees of
its partner, or when a phase or output does not come above 90% and below 10% of VDD between its
edges.

The mismatch rows (quad_phase_mismatch and quad_gap_mismatch, 30 samples at tt) run the same
command once per sample. signoff then writes a header that selects the kit's mismatch sections (mos_tt_mismatch)
with the sample's seed (.option seed), and the bench includes that header as it is.

### Checks of the method

Time step. The runs at tt and ss on the stand-in netlists were repeated at T/5000. The phase
error moved by 0.005 and 0.014 degrees, the width error by 0.010 and 0.021 points, and the least
gap and the pair skews by at most 0.18 ps. With 8 periods let pass instead of 4 (both at T/500),
the phase error at ss moved by 0.06 degrees, and with 2 (both at T/100) by 0.4 degrees.

Hand calculation. tests/test_quad.py gives one set of edge times with their spacings, widths and
gaps worked out by hand in its comments, and the measured figures agree within 0.01 degrees,
0.01 points and 0.05 ps. Its synthetic waveforms also hold the worst phase, width, gap and pair
skew in both orders, the three limits of the specification from just inside and just past, and
every error above.

Single-ended latches. tests/cases/quad_single_ended.spice is a duq_div2q_1 made of plain static
latches (a clocked inverter into the storage node, an inverter for its complement and a clocked
feedback inverter) with the clock and output stages of the stand-in. At tt the bench reads 17.6
degrees of phase error, 10.8 points of width error and pair skews of 54 and 34 ps, where the
design review expected 11 to 16 degrees from the complement's inverter. The differential
stand-in with the same clock and output stages reads 5.70 degrees.

### Results

On the extracted cells (signoff run at the commit that drew the divider's output inverters at 1.0
/ 2.0 um and duq_nor25_1 at 0.415 um NMOS, which the CI run repeats):

| Corner | Phase error (degrees) | Width error (points) | Least gap (ps) | Pair skews a / b (ps) | NOR d (ps) |
|---|---|---|---|---|---|
| tt | 1.37 | 1.55 | 12.31 | -6.64 / -6.16 | 6.09 |
| ss | no figure: the divider skips clock edges at 2000 MHz | | | | |
| tt, 30 mismatch samples | 1.19 to 4.45, sigma 0.88, 3 sigma about the mean 5.25 | 1.34 to 2.81 | 2.08 to 14.78, mean 8.71, sigma 2.81, 3 sigma below the mean 0.28 | | |

| Phase at tt | Position (degrees) | Spacing to the next (degrees) | Width (%) | Gap after it (ps) |
|---|---|---|---|---|
| ph0 | 0 | 90.33 | 23.86 | 12.31 |
| ph1 | 90.33 | 91.37 | 24.05 | 13.35 |
| ph2 | 181.70 | 89.05 | 23.50 | 12.36 |
| ph3 | 270.75 | 89.25 | 23.45 | 13.37 |

No mismatch sample overlaps two adjacent phases, and quad_gap_mismatch is met with 0.28 ps to
spare (Design notes, duq_nor25_1, Against mismatch).

![the four phases at tt](pictures/quad_tt.svg)

The picture shows the first two judged output periods of the tt run in that signoff run, drawn
by duqshift/plot.py from the run's quad.dat (`python3 -m duqshift.plot quad.dat --bench quad
--mhz 2000 --vout 1.2 --title ... -o doc/pictures/quad_tt.svg`).

Before the cells were drawn, the bench ran on stand-in schematic netlists of a first sizing (no
parasitics), with headers as signoff writes them. Those runs took about 6 s each.

| Run | Phase error (degrees) | Width error (points) | Least gap (ps) | Pair skews a / b (ps) | NOR d (ps) |
|---|---|---|---|---|---|
| tt | 5.70 | 3.02 | -15.2 | -14.7 / -15.5 | -30.0 |
| ss | 19.64 | 4.75 | -102.0 | -70.5 / 32.8 | -43.7 |
| tt, mismatch seed 1 | 7.25 | 3.15 | -18.7 | -18.6 / -18.1 | -31.7 |
| tt, mismatch seed 2 | 6.51 | 3.36 | -21.9 | -15.3 / -14.8 | -31.6 |
| tt, mismatch seed 3 | 6.87 | 3.04 | -17.9 | -15.1 / -21.5 | -33.7 |

There, at tt, latch B's outputs fell 15.8 ps later after the fall of CLK than latch A's after its
rise, so the spacings alternated between 95.7 and 84.3 degrees, and the NOR's fall delay was 30
ps longer than its rise delay, so d was negative and the phases overlapped.

## Phase path at VDDH (chain)

The chain bench wires the built cells as the block's phase path. A kit buffer, named on the
command line (sg13g2_buf_2 in signoff/duqshift.toml), drives CLK through 5 fF of wire.
duq_div2q_1 and the four duq_nor25_1 are wired as in the quad bench, and each phase goes through
duq_isolo_1, with ISO tied low, into duq_lsup_1, whose X is loaded with unit_load_ff (10 fF). The
phases themselves carry only the isolation cell's input. VDDH is the corner's vddh, or 3.6 V for
the _high_vddh rows, and CLK runs at chain_clk_mhz: 1000 MHz at tt and 400 MHz at ss, so T is
2 ns and 5 ns, and 2000 MHz for the goal rows.

The buffer's rise and fall delays differ, so a source of 50% duty gives CLK a duty error of a
few picoseconds, and the quad bench's table of CLK drives (Design notes, duq_div2q_1, CLK drive)
shows how much that moves the phases. The bench therefore trims its source first. It simulates
the source, buffer, wire and divider alone for 12 clock periods, measures how long CLK is high at
VDD/2 over the last 6, and moves the source's high time by the error, until CLK is high for half
the period within 0.05 ps. It stops with an error after 4 runs. The trim run uses the full run's
time step, because at a coarser step the full run saw 0.015 points of duty error left over.

Each X is then judged as the quad bench judges the phases, with every time a crossing of VDDH/2
and the swing against 90% and 10% of VDDH. 4 output periods are let pass and the next 4 are
judged.

| Figure | Definition |
|---|---|
| xK_position_deg, xK_spacing_deg, xK_width_pct, xK_gap_ps | as phK of the quad bench, for X of the up-shifter on phase K |
| phase_error_deg, width_error_pct, gap_min_ps | as in the quad bench, over the four X |
| clk_duty_pct | high time of CLK at VDD/2 over 8 clock periods of the judged window, in percent, mean |
| clk_rise_ps, clk_fall_ps | 20 to 80% times of CLK over the same periods, mean |
| clk_trim_ps | what the trim added to the source's high time |

The largest time step is 5 ps at every clock rate, the quad bench's step at 2000 MHz. When the
bench was written, with duq_nor25_1 at 0.44 um NMOS, T/200 (10 ps) read the phase error at tt
0.1 degree lower than 5 ps, and 2.5 ps read it 0.03 degree higher.

### Checks of the method

tests/test_chain.py gives edge times of the four X with their spacings, widths and gaps worked
out by hand, on 200 ps edges that swing to 3.3 V, where a crossing of VDD/2 would lie 64 ps from
that of VDDH/2. It also holds the worst width in both orders, the three chain limits from just
inside and just past, an X that swings only to VDD, one that stays low and one that peaks at
89.9% of VDDH. tests/test_quad.py works the duty and the 20 to 80% times of one clock by hand,
and runs the trim against a stand-in buffer that holds CLK high 7 ps longer or 4 ps shorter than
its source (2 runs each), and against one that ignores the trim (an error after 4 runs).

### Results

On the extracted cells (the same signoff run as the quad results above):

| Run | Phase error (degrees) | Width error (points) | Least gap (ps) | X widths (%) |
|---|---|---|---|---|
| tt | 3.36 | 4.91 | 82.41 | 20.09 to 21.05 |
| tt, VDDH 3.6 V | 2.78 | 4.44 | 75.82 | 20.57 to 21.45 |
| ss | 0.98 | 3.38 | 153.92 | 21.62 to 22.19 |
| ss, VDDH 3.6 V | 0.97 | 2.84 | 119.41 | 22.16 to 22.88 |
| tt, CLK 2000 MHz | no figure: x0 peaks at 0.2% of VDDH | | | |

Every X is narrower than 25%, because both cells on the path delay a rise more than a fall. In the
tt deck of the first drawn cells (NOR NMOS 0.37 um), run again with ph0, the isolation cell's
output and x0 written out, ph0 was 491 ps wide at VDD/2, 469 ps after duq_isolo_1 and 414 ps at
X. At 2000 MHz the 250 ps phases are shorter than the 432 ps shortest pulse of duq_lsup_1 at tt.

## Divider rate (div2q_fmax)

One deck holds duq_div2q_1 and sg13g2_dfrbp_1 wired as a divider by two (Q_N to D, RESET_B
tied to VDD), both on one CLK, with unit_load_ff on each of their outputs. The divider starts
from the same .ic as in the quad bench. The grid runs from 1000 to 12000 MHz in steps of 500
MHz, and every limit of a div2q_fmax row must lie on it (2000 and 6000 MHz do). CLK edges are
ramp_ps long up to 5 GHz and a quarter of the period above, so that the clock keeps a flat top.
Each point lets 8 CLK cycles pass and judges the next 8, with a 40th of the CLK period as the
largest step, four points to one ngspice process, and the scan stops once both circuits have
failed a point.

A circuit divides correctly at a point when, in the judged cycles, each output crosses VDD/2
exactly once in each CLK period, comes above 90% and below 10% of VDD between its crossings,
and, for duq_div2q_1, the outputs rise in the order Q0, Q90, Q180, Q270. The periods run between
CLK edges of the output's own kind (rising for Q0, Q180 and the flip-flop, falling for Q90 and
Q270), shifted by the delay that lies furthest from the output's crossings, so that an output
whose delay nears a period is not counted twice in one period and never in the next. The rate
of each circuit is the highest grid point that passes together with every point below it, as
for the toggle rate, and the bench exits with an error when either fails at 1000 MHz.

### Checks of the method and results

The runs below were repeated with a 100th of the period as the largest step, and gave the same
rates. The synthetic waveforms of tests/test_divider.py hold a missing edge, an output at the
clock rate, a stuck output, the wrong order, both swing limits and delays near a period, and
the rate rule with a pass above a failure.

| Run | duq_div2q_1 (MHz) | sg13g2_dfrbp_1 (MHz) | Time |
|---|---|---|---|
| tt, extracted (layout of commit 6327e2a) | 2500 | 2500 | |
| ss, extracted (layout of commit 6327e2a) | 1500 | 1500 | |
| tt, stand-in divider | 3000 | 2500 | 22 s |
| ss, stand-in divider | 1500 | 1500 | 12 s |

Above its rate the stand-in divider did not slow down but stopped with iqa and iqa_n both low
and iqb and iqb_n both high. Each latch then copies that state into the other: started from it,
the stand-in did not switch once in 10 ns at 2 GHz and tt. The drawn cell leaves that state (the
design notes, duq_div2q_1, Operation).

## Terminal voltages (soa)

For every cell with thick-oxide devices, the bench runs five transients at the corner's VDD and
VDDH = 3.6 V: a toggling run at 200 MHz with ramp_ps edges and the unit load, and power-up with
VDD first and with VDDH first, each with A held low and with A rising with VDD. The supplies
ramp in 20 ns and each ramp is followed by 50 ns, and a power-up run fails if any node still
moves by more than 1% of VDDH in its last 10 ns. Each device's four terminals (drain, gate,
source, bulk) are read from the extracted netlist and the voltage across every pair is taken
from the saved node voltages. The bench prints the highest such voltage of a thin-oxide device
in volts and of a thick-oxide device as a share of VDDH. It writes the worst device, its two
terminals, the run and the time to soa_report.txt in its run folder.

## Thick oxide on 3.3 V nets (hvgate)

The check reads the extracted netlist. A net can reach 3.3 V if it is VDDH, a port at the VDDH
level (X of duq_lsup_1), or joined to one of those through a transistor channel or a resistor,
and VDD and VSS stop the search. Every transistor with its gate on such a net must be sg13_hv,
a thin device may not have its drain, source or bulk there either, and every thick device with
any terminal there must be at least its rated length: 0.6 um for sg13_hv_nmos and 0.5 um for
sg13_hv_pmos (SG13G2 Process Specification, sections 2.4 and 2.5). The pieces of a net that
resistance extraction writes (VSS__t2) count as the net. A device model that the check does
not know stops it. `make hvgate` runs it alone on the extracted netlists.

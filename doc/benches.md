# Benches

Three rows of the specification are judged by benches of our own: the toggle rate of each
shifter, the terminal voltages of every device, and the own check that every gate on a net that
can reach 3.3 V is thick. signoff runs them as command benches on the netlists that it extracts,
and passes the corner, the supplies and the parameters of the specification (ramp_ps,
unit_load_ff) in the environment. Each run works in its own folder with one ngspice process at a
time on one thread.

| Bench | Module | Cells | Prints |
|---|---|---|---|
| toggle_CELL | duqshift/toggle.py | duq_lsup_1, duq_lsdn_1, sg13g2_buf_1, _2, _4 | fmax_mhz, duty_error_pct, delay_rise_ps, delay_fall_ps, skew_ps, min_pulse_ps |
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

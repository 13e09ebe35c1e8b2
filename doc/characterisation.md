# Characterisation

Every Liberty figure of duqshift comes from ngspice runs on the netlist that `signoff extract`
writes (build/extracted/CELL.spice), with the kit's PSP models at the corner's process. signoff
simulates the same netlist again in its arcs check, so the two agree only if we characterise
exactly that netlist and drive it the way signoff does.

## What is measured

| Figure | How |
|---|---|
| delay | input at 50% of its own supply to output at 50% of its own supply |
| transition | output from 20% to 80% of its supply (80% to 20% falling) |
| internal energy | charge from each supply times its voltage over the edge's window, less that supply's DC leakage in the final state, and less C·VDDH² from the output's supply on a rising output |
| input capacitance | charge into the input over an edge, divided by its swing |
| leakage | DC operating point in each input state, power from every supply |

The index is the kit's own: the slews and loads of the sg13g2_stdcell buffer of the same drive
(sg13g2_buf_1 for a _1 cell), read from the kit's Liberty of the same corner
(sg13g2_stdcell_typ_1p20V_25C for tt, sg13g2_stdcell_slow_1p08V_125C for ss). Its
max_capacitance and max_transition are stated in our Liberty too, and the writer refuses them
where they would lie past the characterised index. Units and thresholds are read from the same
file and checked against the ones we measure at.

The input is a straight ramp whose 20% to 80% time is the index slew, so the full ramp lasts
slew / 0.6. This is the waveform that signoff drives in its arcs check. Each run applies a rising
and then a falling input edge, and the output carries the load of the table point. Side inputs
are held at every state that lets the arc through, and the slowest state is kept.

Each point's energy is split by supply (one internal_power group with related_pg_pin for VDD
and one for VDDH), so a power-aware flow can charge the 3.3 V domain separately. The input
capacitance is the median over the table points whose ramp spans at least 10 time steps,
because a ramp crossed in one or two steps integrates its charge up to 10% wrong. Gate current
that a driver feeds into a high input is counted as leakage on that input's supply, as signoff
counts it.

## Windows and time steps

One ngspice process runs a whole column of the table (one load, all seven slews), with the
models loaded once and `alterparam` between points. A probe at the fastest slew comes first and
sets the column's window and time step: the window after each input ramp is the probe's delay
plus three output transitions, and the largest step is a fifth of the output's transition,
between 1 ps and 200 ps. An edge whose output has not come within 2% of its rail by the end of
its window is run again with the window doubled, at most five times, and then the
characterisation fails. Columns run in parallel, `JOBS` at a time, one ngspice thread each.

The step follows the output edge because a step sized from the window put up to 13% of error
into the fastest output transitions, where the input ramp is long and the output edge is sharp.

## Checks on the method

The tt table of duq_lsup_1 was run again with a 1 ps largest step, from the decks that the
characteriser of commit b313e58 wrote with only the step changed. The largest differences
against the characterised table were:

| Figure | Largest difference over the 49 points |
|---|---|
| delay | 5.8 ps (0.36%) |
| transition | 8.0 ps (0.67%), or 1.9% (0.8 ps) on the fastest edge |
| charge from VDDH over an edge | 0.9% |
| charge from VDD over an edge | 3.6% |
| charge into A, on the 22 points that set the input capacitance | 1.7% |

signoff's arcs check allows 5% or 2 ps on delays and slews and a factor of 1.35 on capacitance,
leakage and energy.

A behavioural stand-in for duq_lsup_1 (tests/cases/char_rc_shifter.spice: X rises through
1 kOhm and falls through 2 kOhm into 5 fF plus the load, 2 fF on A, 1 GOhm from VDDH to VSS)
is characterised over the kit's index by `make unit`, and its delays (RC ln 2), transitions
(RC ln 4), input capacitance, leakage (VDDH² / 1 GOhm) and rise energy (minus C·VDDH², since a
behavioural source charges X) are compared with those hand figures within 5%.

As a second simulation, the characteriser of commit b313e58 was run on the kit's sg13g2_buf_1,
extracted by `signoff extract`, with the cell added to the library table for that run only. At
slew 0.3294 ns and load 0.0648 pF it gave
313.7 / 282.4 ps for buf_1 at tt, against 317.8 / 287.2 ps in the kit's Liberty, and
464.2 / 430.5 ps at ss against 475.8 / 439.0 ps. The kit's tables come from its own
characterisation of its own netlists, so 1 to 3% is the agreement to expect.

## Clocked cells

duq_div2q_1 is a ring of two latches, and its Liberty states it as two flip-flops on opposite
clock edges, which is how an STA tool times a latch pair that is never transparent together:

| ff | clocked_on | next_state | outputs |
|---|---|---|---|
| IQA, IQAN | CLK | !Q90 | Q0 = IQA, Q180 = IQAN |
| IQB, IQBN | !CLK | Q0 | Q90 = IQB, Q270 = IQBN |

The next states name the outputs that show the other flip-flop's state. OpenSTA 3.1 reads
`next_state : "!IQB"` in the first ff group as an unknown port (Warning 1130), because the
state variable IQB only exists once the second group has been read, and signoff's liberty check
allows no warning. Each output has a rising_edge or falling_edge arc from CLK, and CLK has a
min_pulse_width arc, as the kit's flip-flops have, and a min_period.

duqshift/library.py holds the two flip-flops with the nets that store them in the netlist
(iqa, iqa_n, iqb, iqb_n), and follows them from power-up, with every state at 0 and CLK low,
through clock edges until the cell is back there. For the divider that takes four edges, and
every output rises once and falls once among them. A timing run puts the storage nets at the
power-up state with `.ic`, as signoff's `start` key does, and makes those four edges at the
table slew. Each output's delay and transition are measured in the window of the edge that moves
it, and every output carries the table load, because the four phases drive equal loads in use.
Windows, time steps and settling are those of the combinational cells.

An edge's energy (its supply charge times VDD, less the leakage of the state it ends in and
C·VDD² for the output that rises) is shared equally by the two outputs that it moves, so a
power tool that adds up the arcs of an edge gets the edge's energy once. Every CLK edge moves two
outputs, so CLK has no internal_power of its own. Leakage is the DC operating point of each of
the four states of the cycle, held by `.nodeset` on the storage nets, and its `when` names CLK
and the four outputs. A storage net more than 10% of VDD from its rail there fails the run.

The minimum pulse width is stated at the clock slews of the kit's own table (the min_pulse_width
index of sg13g2_dfrbp_1, 0.0186, 0.51636, 1.263 and 2.5074 ns). For each slew, every pulse that
moves the cell from a state of its cycle (high pulses from the two states with CLK low, low
pulses from the two with CLK high) runs in an instance of its own, started with `.ic`. A pulse is
two straight ramps added, with their 50% points the width apart, so a pulse narrower than its
ramp stops short of the rail, as signoff drives it. A pulse works if every output is within 10%
of its rail 1 ns after the second edge. The search starts from the ramp plus 0.5 ns (doubled at
most four times while a pulse fails there) and halves the interval nine times. The stated width
is the upper end, which works, and is at most (ramp + 0.5 ns) / 512 above the boundary, 1.0 ps
at the fastest slew. Each kind of pulse takes the widest of its two starting states, and
rise_constraint is the high pulse and fall_constraint the low one.

The min_period of CLK is the shortest period at which the cell keeps dividing under a continuous
clock. This is the limit that a timer applies to the divider. OpenSTA checks min_period on the
divider's CLK, and it drops the min_pulse_width arc there, because the pin has no setup or hold
check. The pulse widths would not give the limit anyway, because a lone
pulse has a nanosecond to settle, while a running ring must write a latch and pass its state to
the other latch within each half period. The characteriser runs the circuit of the div2q_fmax
bench without its kit flip-flop (duqshift/divider.py): CLK edges of the specification's ramp_ps
(50 ps from rail to rail), unit_load_ff (10 fF) on every output, the power-up state, 8 cycles
let pass and 8 judged. It steps up a 100 MHz grid from 100 MHz and stops at the first point that
fails. min_period is the period of the last point that passed, so every grid point below it
passed too. The figure was measured with that ramp only.

| Corner | Highest CLK that divides | min_period | First point that fails |
|---|---|---|---|
| tt | 2700 MHz | 0.37037 ns | 2800 MHz, Q0 stops switching |
| ss | 1600 MHz | 0.625 ns | 1700 MHz, Q0 stops switching |

These are the figures of the Liberty files built by `make lib` with the output inverters of 1.0 /
2.0 um, in the commit that drew them.

### Checks on the method

The behavioural stand-in tests/cases/char_rc_divider.spice has latches whose nodes move through
a set time constant while open, and outputs that follow them through 1 kOhm (rise) or
2 kOhm (fall) into 5 fF plus the load. `make unit` characterises it over the whole index and
compares with hand figures within 5%: delays of RC ln 2 plus the latch's own time constant times
ln 2 (plus the gap below half of VDD at which latch B opens, on the falling-edge arcs),
transitions of RC ln 4, half of C·VDD² below zero on each output, 2 fF on CLK and VDD² / 1 GOhm
in each state. With fast latches the shortest pulse is the one whose ramp reaches the gate's
threshold (half of the ramp for latch A). With slow latches it is the write time ln 2 of the
slower latch node, in both orders of the rising and falling write times.

On the stand-in schematic netlist of duq_div2q_1 at tt, slew 0.0966 ns and 23.4 fF, the
characteriser gives 275.95 ps from CLK rising to Q0 rising, and a second run that writes the
waveform on a 1 ps step gives 275.45 ps. The pulse widths were checked by runs that clock the cell for two
cycles before the pulse, on a 1 ps step, and judge it 2 ns after the pulse:

| Corner | Pulse | Stated | Works in the check | Fails in the check |
|---|---|---|---|---|
| tt | high | 95.4 ps | 97.3 ps | 93.5 ps |
| tt | low | 120.3 ps | 117.9 ps | 115.5 ps |
| ss | high | 158.7 ps | 152.3 ps | 149.2 ps |
| ss | low | 189.8 ps | 182.2 ps | 178.4 ps |

Near the boundary the latch resolves slowly, within 1 to 2 ns at ss, so the widths judged at
1 ns lie up to 6% above the boundary that this check finds at 2 ns. signoff's arcs check asks that
the cell works at the stated width and is disturbed 30% short of it.

On the first drawn cell, with output inverters of 0.74 / 1.5 um, the Liberty of commit c9ffff8
states 137.9 ps (high) and 143.1 ps (low) at tt and 231.3 and 235.4 ps at ss, at the fastest slew
(18.6 ps). In the CI run of that commit signoff's arcs check found the cell working at 145.6 and
150.8 ps and disturbed at 96.6 and 100.2 ps at tt, and working at 243.6 and 247.7 ps and
disturbed at 161.9 and 164.8 ps at ss.

tests/test_min_period.py reads the kit's Liberty and the shipped one of each corner into
OpenSTA and times one duq_div2q_1 with its CLK on a port. The clocks that it expects flagged or
passed come from two benches. The quad bench, a deck and a measurement of its own, divides at
2000 MHz at tt and skips edges at 2000 MHz at ss. The div2q_fmax bench, which shares its deck and
its judgement with the period search but runs on signoff's header and its 500 MHz grid, fails at
3000 MHz at tt and divides at 1500 MHz at ss. So min_period must lie between 0.333 and 0.5 ns at
tt and between 0.5 and 0.667 ns at ss, which catches a factor of two at either corner. The same
test finds the check violated 1% under the stated period and met 1% over it. The behavioural
divider with 200 ps latches divides up to 7300 MHz and fails at 7400 MHz, and tests/test_clocked.py
holds that the search stops in the run of that first failure and states the last pass.

## duq_lsup_1 beside sg13g2_buf_1

At the middle of the table (input slew 0.3294 ns, load 0.0648 pF), from the Liberty files of
commit 15214dd, the first after the layout of duq_lsup_1 was reworked (Design notes, Speed after
extraction). The buffer's figures are the kit's Liberty at the same point. The specify delays of
verilog/duq_lsup_1.v are the tt entries of this point.

| Figure | duq_lsup_1 tt | sg13g2_buf_1 tt | duq_lsup_1 ss | sg13g2_buf_1 ss |
|---|---|---|---|---|
| delay, rise / fall (ps) | 1109.3 / 1080.7 | 317.8 / 287.2 | 1809.3 / 1774.0 | 475.8 / 439.0 |
| transition, rise / fall (ps) | 444.4 / 509.6 | 271.8 / 205.6 | 700.8 / 801.6 | 418.5 / 337.5 |
| input capacitance (fF) | 3.11 | 2.26 | 3.00 | 2.12 |
| leakage, A low / high (pW) | 113.9 / 113.3 | 114.0 / 106.6 | 1011 / 916 | 569.0 / 494.5 |
| internal energy, rise / fall (fJ) | 446.5 / 442.4 | 5.9 / 6.1 | 363.2 / 369.0 | 4.7 / 4.6 |
| area (um2) | 163.30 | 7.26 | | |

The shifter's energy is almost all drawn from VDDH (424.9 of 446.5 fJ on a rising X at tt). Its
internal nodes swing 3.3 V across thick gates of 0.5 and 0.6 um length, and each pull-down has to
overcome a pulsed pull-up, so an edge costs about 75 times the buffer's. Its delay is three and a
half times the buffer's, which is what the 1.2 V drive of a thick NMOS allows. The first drawn
cell (Liberty of commit b313e58) was slower and costlier, with 1226.5 / 1184.2 ps and 523.4 /
555.3 fJ at tt.

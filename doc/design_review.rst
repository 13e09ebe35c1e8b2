Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and
the plan. They worked concrete cases by hand calculation and small ngspice runs of
schematic-level circuits with the kit's models. A second set of cases came later, from reading
the plan and the specification only. The table keeps every case that held, what was changed and
what covers it now. Where the covering part is not built yet, the row names it and the case
stands on the pending list (signoff/pending).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single-ended static latch makes its complement node one loop inverter later (30 to
       46 ps at tt), which is 11 to 16 degrees at 1 GHz phases against 3.
     - high
     - Differential static latches that write both nodes at once, four identical output
       buffers, and a quad bench that prints the skew within each output pair.
     - The quad rows at tt and ss in signoff run. The quad bench (duqshift/quad.py) prints
       pair_a_skew_ps and pair_b_skew_ps, and tests/test_quad.py runs it on a divider of
       single-ended latches (tests/cases/quad_single_ended.spice), which reads 17.6 degrees at
       tt and must read 6 to 20. The drawn divider reads 1.37 degrees with pair skews of -6.6
       and -6.2 ps at tt. At ss it does not divide at 2000 MHz, and those rows stand pending.
   * - 2
     - A thin NMOS behind a thick cascode gives no more current than the thick NMOS alone, so
       the planned sizing was about ten times optimistic.
     - medium
     - Thick NMOS pull-downs driven from the 1.2 V inverters, effort on the pull-up side,
       sizing from about 20 uA/um at ss.
     - toggle_duq_lsup_1 in signoff run, at tt, ss and VDDH = 3.6 V on the extracted
       netlist, with 4.2 um thick pull-downs driven from the thin inverters. The variants are in
       the design notes (duq_lsup_1, Sizing runs and Speed after extraction).
   * - 3
     - X taken from one internal node follows a fast pull-down on one edge and a weak pull-up
       on the other, with 30 to 472 ps of skew at tt.
     - high
     - Pulsed pull-ups with weak keepers and a split output (NMOS on n1, PMOS on n2i), so that
       each edge of X waits for one pull-down and one pull-up. Eight variants with their skews
       are in the design notes (duq_lsup_1, Sizing runs).
     - toggle_duq_lsup_1, which prints both delays and their skew at the rate and judges the
       duty row lsup_1_duty at tt and ss. The schematic runs at sf are in the design notes
       (duq_lsup_1, Sizing runs).
   * - 4
     - A 250 ps phase peaked at 82% of VDDH through a DCVS that met its toggle rows, and no
       row judged the 3.3 V phases.
     - high
     - Chain bench and rows on the whole phase path at VDDH. The toggle bench prints the
       shortest pulse that reaches 90%.
     - min_pulse_ps of toggle_duq_lsup_1 on the extracted netlist, the 25% pulse cases of the
       design notes (duq_lsup_1, Sizing runs), and the chain bench on the extracted cells in
       signoff run, whose misses stand on the pending list.
   * - 5
     - The down-shifter's thick inverter on VDD has unequal edges (123 to 327 ps of skew).
     - high
     - Thick stage sized for equal delays or a skewed restoring stage, with fs and sf in
       make corners.
     - toggle_duq_lsdn_1 in signoff run (4000 MHz at tt and 2750 MHz at ss on the extracted
       netlist, skew -8 and -11 ps) and the fs and sf runs in the design notes (duq_lsdn_1,
       Sizing runs), where the rate falls to 450 MHz at fs, 1.08 V and -40 C. make corners is
       not built yet.
   * - 6
     - Some kit wells reach 0.30 um past their cell's side, which leaves 1.74 um of PWell
       next to an island placed for 0.24 um.
     - high
     - make_template.py takes the worst reach over every kit cell, the island keeps
       NW.b1 + reach from a side edge, and library.abuts names sg13g2_o21ai_1,
       sg13g2_nor2b_1 and sg13g2_dlhq_1.
     - tests/test_template.py (reach over cells in both orders, a case just past 0.30 um,
       the clearance by hand) and the abutment check of signoff run.
   * - 7
     - Under an island-wide ThickGateOx the planted thin PMOS extracts as thick, so the
       hvgate fault is not caught.
     - medium
     - ThickGateOx per device, merged only where two are closer than TGO.e.
     - The fault lsup_1_lv_on_3v3, whose patched copy stays clean in drc and lvs and fails
       the row lsup_1_hvgate, and tests/test_hvgate.py, which runs hvgate on the patched
       extracted netlist and finds exactly the swapped device.
   * - 8
     - Bench and Liberty names differed from the specification.
     - medium
     - The specification's names throughout.
     - signoff/duqshift.toml includes the locked specification unchanged, and every row
       stands in signoff/pending under its own name until its bench exists.
   * - 9
     - The thick-oxide share of 1.10 of VDDH passes a gate at 3.6 V, and 0.40 um PMOS are
       under the rated length.
     - medium
     - Thin-oxide rows in volts, thick devices that see VDDH at 0.6 um (NMOS) and 0.5 um
       (PMOS), checked by hvgate.
     - The rows lsup_1_soa_lv, lsup_1_soa_hv and lsup_1_hvgate in signoff run. The soa bench
       prints the worst device over a toggling run and both power-up orders at 3.6 V, and
       hvgate checks the rated lengths on every net that can reach VDDH.
   * - 10
     - The VDDH strap and pins carry more than the current density allows at minimum width.
     - medium
     - A Metal4 strap of 1.2 um at the feed, two vias a level in _2 cells and three in _4.
     - The via counts are in template/duq_template.json. The hand calculation waits for the
       block.
   * - 11
     - With VDD off only one crossing is isolated.
     - medium
     - VDD always on in the central-cell block, and every phase through duq_lsupiso_1 later.
     - Waits for duq_lsupiso_1 and the vddoff bench.
   * - 12
     - A second routing run breaks the CI budget.
     - medium
     - One block that grows with the library.
     - The CI time notes, with the measured stages of one CI run.
   * - 13
     - The block's phase paths were unequal and READY was wrong.
     - low
     - Identical phase paths, READY is SLEEP_H brought down.
     - The quad bench drives four identical duq_nor25_1 on adjacent phase pairs, each with
       one unit load, from four identical output inverters of duq_div2q_1, and prints every
       phase. The block's paths and READY wait for duq_qclk (pending row routed).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The flow buffers ports and repairs nets with thin-oxide kit buffers on VDD, which would
       put a thin gate on SLEEP_H and on each 3.3 V phase. Nothing would see it.
     - high
     - The block turns port buffering off, sets dont_touch on every VDDH-level net and on
       the phase paths, and the hvgate search also runs on the routed netlist.
     - Not built yet. Pending row plan:block:no_thin_on_vddh.
   * - 2
     - The chain runs only at 3.3 V (tt) and 3.0 V (ss). A shifter that needs a 2 ns pulse at
       3.6 V passes every row and swallows the phases in the block.
     - high
     - The chain bench also runs at VDDH = 3.6 V at each corner's chain_clk_mhz and prints the
       worse phase, width and gap.
     - chain_phase_high_vddh, chain_width_high_vddh and chain_gap_high_vddh, run by the chain
       bench in signoff run, and the 3.6 V runs of duq_lsup_1 in the design notes, which include
       a 25% pulse.
   * - 3
     - With VDD off, the monitor (duq_isohi_1, duq_lsup_4) and the ISO echo (duq_lsup_2) are
       not isolated, and plain up-shifters drift to an undefined output.
     - medium
     - A weak thick-oxide NMOS keeper in the plain up-shifters, so that they hold the level
       set before VDD falls, and duq_lsup_2 and duq_lsup_4 in the vddoff bench.
     - Not built yet. The specification now holds the rows lsup_2_vddoff_x,
       lsup_2_vddoff_current, lsup_4_vddoff_x and lsup_4_vddoff_current, which stand on the
       pending list until both cells and the vddoff bench exist.

Review of the changes after the first cell
------------------------------------------

The numbers are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Taking the highest grid point below which every point passes reads 400 MHz for a cell
       that passes 100 to 300 MHz and fails at 400 MHz, so the 400 MHz row would pass on a
       failing run.
     - high
     - The rate is the highest grid point that passes together with every point below it,
       and every fmax limit of the specification lies on the grid.
     - tests/test_toggle.py: a grid that passes to 300 MHz and fails at 400 MHz reports 300,
       a pass above a fail reports the lower rate in any order, and a limit off the grid
       (1050 MHz) stops the bench.
   * - 15
     - At a fixed 1 ps step one run took 2.7 s at 1 GHz and 19.9 s at 100 MHz, and an upward
       scan over every shifter would push CI to about 70 minutes.
     - high
     - Each run's largest step is a 40th of its period and its length 14.5 periods, four
       grid points share one ngspice process, and the scan stops at its first failing point.
     - The CI time notes (Benches): the toggle benches of duq_lsup_1, duq_lsdn_1 and the three
       kit buffers, with soa and hvgate, took 114 s alone on 2 cores, and the toggle benches of
       six shifters and three buffers project to about 4.1 minutes.

   * - 17
     - A run of flipped copies checked alone never lays an upright cell against a flipped
       one, while N against FS is the common junction in a block.
     - medium
     - signoff/flipped.toml lists every cell together with its copy flipped about the middle
       rail (duqshift/flip.py), so signoff's abutment check lays upright cells against flipped
       ones, flipped ones against each other and both against the kit cells. A pending row
       with a 'tool:' reason names signoff's limit.
     - `make abut-flipped`, which `make test` runs, and tests/test_flip.py.

Found during the work on duq_lsup_1
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan counted on the kit deck's NW.b1 to catch the well fault inside one cell. The
       deck's well nets run through transistor channels, so a copy of duq_lsup_1 with the
       island 1.795 um from the 1.2 V NWell passed drc, and one at 1.3 um passed the deck's
       nwell table.
     - high
     - Our own well check (duqshift/wells.py, make wells) cuts source and drain at the gate
       and requires NW.b1 between wells of different supplies.
     - tests/test_wells.py (1.80 and 1.795 um in both orders) and the fault
       lsup_1_island_gap_wells. The drc fault stays pending with a 'tool:' reason.
   * - 2
     - Pass and fail of the toggle bench are not monotonic in frequency. A bisection stepped
       over a failing band and reported 1126 MHz for a cell that fails at 750 MHz.
     - medium
     - The toggle bench scans a fixed grid from the bottom and reports the highest point that
       passes together with every point below it.
     - tests/test_toggle.py (a pass above a fail, in any order, reports the lower rate).
   * - 3
     - The kit's ntap1 PCell draws nBuLay, which must stay 2.2 um from a 1.2 V NWell of
       another net (NBL.d), more than the island clearance of the template.
     - low
     - The island is tied by an n+ strip as the kit's cells tie their wells, with no nBuLay.
     - duq_lsup_1 drc and abutment in signoff run.
   * - 4
     - A characterisation time step sized from the run's window put up to 13% of error into the
       fastest output transitions of duq_lsup_1, where a 4.2 ns input ramp meets a 44 ps
       output edge.
     - medium
     - A probe at the fastest slew sets each column's largest step to a fifth of the output
       transition.
     - The 1 ps comparison in the characterisation notes (transitions within 0.67%) and
       signoff's arcs check at tt and ss.
   * - 5
     - Internal energy less the supply current at the end of each window, times the window,
       varied by up to 30% between neighbouring table points, because a node still settling
       at the window's end was counted as leakage over the whole window.
     - medium
     - The leakage that is taken off comes from the DC run of the state the window ends in.
     - The behavioural stand-in in tests/test_characterise.py, whose 10.9 nW of leakage must
       come off each window exactly, and signoff's arcs check (energy within a factor of
       1.35). No case plants a slowly settling node.
   * - 6
     - The toggle bench prints the duty error at the rate, where duq_lsup_1 shows 0.5 points at
       tt (1100 MHz), while the same run reaches 4.25 points at 850 MHz against the 5-point row.
     - low
     - None in the figure, which the specification defines at the rate. Every grid point below
       the rate must meet the duty row, so a worse point stops the rate there, and the bench
       writes each point's duty error to grid.txt in its run folder.
     - tests/test_toggle.py (a duty error just past the limit fails its point, and a failing
       point below a pass sets the rate). The worst points are named in the design notes
       (duq_lsup_1, Speed after extraction).
   * - 7
     - The shorter wiring of the reworked duq_lsup_1 makes its edges faster, and the highest
       thick-oxide voltage at VDDH = 3.6 V rose from 1.072 to 1.083 of VDDH at tt (n2 undershoots
       to -0.29 V while n2i is still at 3.60 V), against the 1.1 row.
     - medium
     - None yet. The row is met with less than 2% to spare, and a later rework of the cell must
       keep it.
     - The rows lsup_1_soa_hv at tt and ss in signoff run; the soa bench names the device and
       the moment in soa_report.txt.
   * - 8
     - With an upright duq_lsup_1 above a flipped one across their outer VSS rail, the two
       thick NMOS ThickGateOx regions were 0.84 um apart against TGO.e (0.86 um), and two
       Metal2 stubs 0.20 um against Mn.b (0.21 um). signoff's own abutment check, which lays
       double-height cells upright and mirrored only, had passed the cell.
     - high
     - Every layer keeps half of its spacing from the top and bottom edges: the thick NMOS's
       ThickGateOx starts at 0.43 um and Metal2 ends 0.105 um inside (duqshift/place.py,
       duqshift/route.py).
     - `make abut-flipped` on every cell, and tests/test_place.py and tests/test_route.py (a
       Metal2 stub stops at 0.105 um, one past the edge fails).
   * - 9
     - .ci/run timed each stage in a function whose last command was the timing line, and the
       test stage is called as `stage test make test || status=$?`, where bash does not stop
       on an error. A `make test` that failed on SIGNOFF FAIL left CI green.
     - high
     - The stage function keeps its command's status and returns it.
     - A run of the function with a failing command under `||` and under `set -e` (status 1 and
       a stop). The CI runs that were counted as green before ended on SIGNOFF OPEN with every
       unit test passing. One run during the work on duq_lsdn_1 ended on SIGNOFF FAIL with
       status 0, which is how this was found.
   * - 10
     - With A swinging 3.6 V in 50 ps, the node between the stages of duq_lsdn_1 swings from
       -1.05 to 2.05 V, and the thin output inverter sees 2.25 V at tt and 2.15 V at ss
       against 1.65 V. hvgate, which follows channels and resistors, cannot see coupling.
     - high
     - None yet. Seven variants (a narrower thick PMOS, capacitance on the node, a second thick
       stage, input resistance) traded the rows against each other, and none met the soa row
       with margin together with the 2000 MHz row at tt. The design notes (duq_lsdn_1,
       Terminal voltages) give them.
     - The row lsdn_1_soa_lv in signoff run, pending with its figure.
   * - 11
     - The kit's PCell library writes a module to the temporary folder under a fixed name
       (bondpad_code_pre.py) and deletes it after loading. signoff builds fault copies at the
       same time, and in one CI run the build of lsup_1_cross_coupling_cut found the file gone,
       so the faults check ended in an error.
     - medium
     - Each layout run of the Makefile gets a temporary folder of its own (TMPDIR).
     - The faults check of the CI run that follows the change. It is a race, so one passing run
       shows the change does no harm rather than that the race is gone.

Found during the work on duq_div2q_1 and duq_nor25_1
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The extracted divider read 4.3 degrees of phase error at tt against 3, where its
       schematic read 0.1. Each latch node's Metal3 trunk lay next to a clock trunk (iqa_n
       beside ckb, iqb_n beside ck) and its partner's did not, so one node of each pair moved
       with a clock edge. Mirroring the columns about the keepers did not change it.
     - high
     - The clock trunks moved one track out, so both nodes of a latch have the same
       neighbours. The error fell to 1.56 degrees.
     - The row quad_phase at tt in signoff run, and the design notes (duq_div2q_1, After
       extraction).
   * - 13
     - Each latch has a balance state with both nodes equal. A schematic variant fell into it at
       ss and stayed, and so did the first stand-in with its long keepers, which also started
       there from its DC solution.
     - medium
     - Keepers at the least length (0.3 / 0.45 um, 0.13 um long). Nothing in the circuit
       forces the ring out of a perfectly balanced state; the extracted cell is not balanced
       and leaves it within two output periods.
     - tests/test_divider_start.py (the extracted cell at tt started with iqa = iqa_n = 0 must
       divide). No case starts the ss cell there in CI; one run at ss and 1000 MHz did divide.
   * - 14
     - The extracted divider divides only up to 1500 MHz at ss, where the quad bench drives
       2000 MHz. It skips clock edges: ph0 rose 3 times where the bench waits for 5.
     - high
     - None yet. Two drawn variants (stronger clock inverters with narrower keepers, and a
       second clocked inverter column) stayed at 1500 MHz. The design notes (duq_div2q_1,
       Speed at ss) give them and point at the wiring of the latch nodes.
     - The quad rows at ss in signoff run, pending with this figure, and div2q_fmax.
   * - 15
     - Exchanging the data and clock gates inside one series pair of a clocked inverter is the
       same circuit, so a fault planted that way passes the logic check.
     - low
     - The fault div2q_1_d_clock_exchanged exchanges the latch's data inputs with its clock
       inputs (ck and ckb on the data gates, iqb and iqb_n on the clock gates).
     - The faults check in signoff run (the patched copy is drc and lvs clean and fails logic).
   * - 16
     - OpenSTA warns on a next_state that names the other flip-flop's state variable, which it
       takes for an unknown port, so the Liberty of the divider failed the liberty check.
     - low
     - Each next_state names the output that shows the other latch (IQA takes !Q90, IQB takes
       Q0).
     - The liberty check in signoff run and tests/test_liberty.py.
   * - 17
     - The characteriser's parser let ngspice's measure echo lines overwrite the previous
       point's end values, so the settling check judged a point on the next one's values.
     - medium
     - Only print lines are read.
     - tests/test_characterise.py (measure echoes stay out of the point before).
   * - 18
     - OpenSTA drops a min_pulse_width arc on a clock pin with no setup or hold check, so a
       2000 MHz CLK at ss, where the divider skips edges, timed clean.
     - high
     - min_period on CLK, from continuous clocking.
     - tests/test_min_period.py in make test.
   * - 19
     - In the first drawn cells, over 30 mismatch samples at tt, adjacent phases overlapped in
       6, and the least gap 3 sigma below its mean was -6.15 ps.
     - medium
     - Divider output inverters of 1.0 / 2.0 um and NOR25 NMOS of 0.415 um: 0.28 ps, with no
       sample overlapping, for 9% more chain width at tt (Design notes, duq_nor25_1, Against
       mismatch).
     - quad_gap_mismatch in signoff run, and make mismatch-study.
   * - 20
     - From sg13g2_buf_1 the quad phase error at tt is 3.65 degrees and the width error 2.25
       points.
     - medium
     - The CLK condition is stated: sg13g2_buf_2 or stronger.
     - make clk-drive (Design notes, duq_div2q_1, CLK drive).
   * - 21
     - A fix for row 19 narrowed the 3.3 V phases by over a tenth, and no committed bench
       compared them.
     - medium
     - The chain bench runs in signoff run, and the 0.44 um NOR was undone.
     - chain rows in signoff run.
   * - 22
     - Doubled divider output inverters met row 19 but cut the divider's rate at ss from 1700
       to 1400 MHz.
     - medium
     - Two fingers of 1.0 / 2.0 um at the same footprint: 1600 MHz.
     - min_period in the Liberty (make lib).
   * - 23
     - A drain strip 0.415 um wide has its middle half a grid off, and a via and its wire drawn
       about it rounded their edges apart, so duq_nor25_1 failed M2.c.
     - medium
     - Shapes drawn about a point (vias, wires, contacts, gate bars) snap the point first.
     - tests/test_route.py (jumper off the grid), and drc in signoff run.

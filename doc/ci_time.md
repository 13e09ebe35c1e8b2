# CI time

CI must finish within 60 minutes on a 2-core machine. The table gives the stages of one run of
`.ci/run` on a clean clone of commit f58c3fa, limited to 2 cores with `taskset -c 0,1`, with an
empty HOME. The library then held duq_lsup_1 alone, characterised at tt and ss, with its toggle,
soa and hvgate benches, the toggle benches of three kit buffers, four fault entries and the own
well check. The signoff checks run inside the test stage, and their times are the ones signoff
printed.

| Stage | Measured, 2 cores |
|---|---|
| install (apt and pip, already present) | 5 s |
| CDL from the schematic | 0 s |
| layout | 3 s |
| template and LEF | 1 s |
| extraction (`signoff extract`, with three kit buffers) | 6 s |
| characterisation, tt and ss | 23 s |
| Liberty and Verilog | 3 s |
| test: unit tests, well check and signoff run | 153 s |
| of which unit tests | 24 s |
| of which signoff logic | 32 s |
| of which signoff drc | 34 s |
| of which signoff abutment | 60 s |
| of which signoff arcs | 68 s |
| of which signoff spec (toggle, soa and hvgate benches) | 97 s |
| of which signoff faults (four entries) | 30 s |
| whole run | 194 s |

The signoff checks overlap in time, so their sum is more than the test stage.

## Benches

The benches were also run alone, with `signoff run --only spec` on the same clone and 2 cores,
in 90 s. signoff ran two bench runs at a time, one on each core, and each run took:

| Bench | Runs | Time of each run |
|---|---|---|
| toggle_duq_lsup_1 | tt, ss, tt at 3.6 V, ss at 3.6 V | 28, 16, 21, 18 s |
| toggle_sg13g2_buf_1 | tt, ss | 11, 10 s |
| toggle_sg13g2_buf_2 | tt, ss | 12, 11 s |
| toggle_sg13g2_buf_4 | tt, ss | 15, 12 s |
| soa (duq_lsup_1) | tt and ss at 3.6 V | 9, 9 s |
| hvgate (duq_lsup_1) | one reading of the netlist | under 1 s |

The toggle benches of six shifters and three buffers project to about 4.4 minutes on 2 cores.
This is an estimate. Each of the four up-shifters is counted at 1.2 times duq_lsup_1 (100 s for
its four runs), because the keepers of duq_lsup_2 and duq_lsup_4 and the ISO devices of
duq_lsupiso_1 add devices. Each down-shifter is counted at 15 s for each of its two runs, like a
kit buffer, because it has a few devices and a rate of 2 to 4 GHz, which takes a buffer's
number of grid points. With the three buffers (71 s) that is 531 s of runs, 265 s on two cores.

## Projection for ten cells on 2 cores

This is an estimate, not a measurement. Characterisation is projected per arc: an arc of a
thick-oxide shifter costs what duq_lsup_1's did in the run of commit b313e58 (44 s for both
corners, against 23 s in the run above), and an arc of a thin
cell what sg13g2_buf_1 cost when the characteriser was run on it once (12 s for both corners,
see Characterisation, Checks on the method). The ten cells have seven shifter arcs (duq_lsupiso_1
has two) and six thin arcs. The four arcs of duq_div2q_1 are counted at twice the thin cost, because the divider
needs a clock and longer runs, and that method does not exist yet. The signoff checks scale with
the cells as before (drc about 40 s a cell, logic 24 s and arcs 46 s a cell, abutment capped at
500 junctions, faults about 13 s an entry). The block is the plan's own estimate.

| Stage | Estimate, 2 cores |
|---|---|
| install, CDL, layouts, LEF, extraction | 1 min |
| characterisation, tt and ss (7 shifter arcs, 6 thin arcs, 4 divider arcs) | 8 min |
| block through routing | 9 min |
| unit tests and well check | 1 min |
| signoff drc, ten cells | 7 min |
| signoff abutment, ten cells | 5 min |
| signoff logic, ten cells | 4 min |
| signoff arcs, ten cells | 8 min |
| signoff faults, seven entries | 2 min |
| signoff spec: toggle benches (4.4 min, above), soa for six cells (1 min), quad, chain, div2q_fmax and vddoff (3 min), and the routed check | 9 min |
| whole run, with no overlap between signoff checks | about 54 min |

The margin to 60 minutes is about 10% if no two signoff checks overlapped. They do overlap: in
the measured run above, checks whose times add up to 321 s took 153 s. The first measured run
with the block will replace the estimated rows.

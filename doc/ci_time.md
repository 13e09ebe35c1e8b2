# CI time

CI must finish within 60 minutes on a 2-core machine. The table gives the stages of one run of
`.ci/run` on a clean clone of commit b313e58, limited to 2 cores with `taskset -c 0,1`, with an
empty HOME. The library then held duq_lsup_1 alone, characterised at tt and ss, with three fault
entries and the own well check. The signoff checks run inside the test stage, and their times
are the ones signoff printed.

| Stage | Measured, 2 cores |
|---|---|
| install (apt and pip, already present) | 9 s |
| CDL from the schematic | 1 s |
| layout | 5 s |
| template and LEF | 2 s |
| extraction (`signoff extract`) | 3 s |
| characterisation, tt and ss | 44 s |
| Liberty and Verilog | 4 s |
| test: unit tests, well check and signoff run | 113 s |
| of which unit tests | 14 s |
| of which signoff logic | 24 s |
| of which signoff arcs | 46 s |
| of which signoff drc | 39 s |
| of which signoff abutment | 56 s |
| of which signoff faults (three entries) | 39 s |
| whole run | 181 s |

The signoff checks overlap in time, so their sum is more than the test stage.

## Projection for ten cells on 2 cores

This is an estimate, not a measurement. Characterisation is projected per arc: an arc of a
thick-oxide shifter costs what duq_lsup_1's did (44 s for both corners), and an arc of a thin
cell what sg13g2_buf_1 cost when the characteriser was run on it once (12 s for both corners, see
doc/characterisation.md). The ten cells have seven shifter arcs (duq_lsupiso_1 has two) and six
thin arcs. The four arcs of duq_div2q_1 are counted at twice the thin cost, because the divider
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
| signoff spec rows and routed check | 5 min |
| whole run, with no overlap between signoff checks | about 50 min |

The margin to 60 minutes is about 17% even if no two signoff checks overlapped, and the measured
run above took 113 s for checks whose times add up to 204 s. The first measured run with the
block and the benches will replace the estimated rows.

# CI time

CI must finish within 60 minutes on a 2-core machine. The table gives the stages of one run of
`.ci/run` on a clean clone of commit a210b65, limited to 2 cores with `taskset -c 0,1`, with an
empty HOME. The library then held duq_lsup_1, duq_lsdn_1 and duq_isolo_1, characterised at tt
and ss, with the toggle benches of both shifters and three kit buffers, the soa and hvgate
benches, five fault entries, the own well check and the flipped abutment. The signoff checks
run inside the test stage, and their times are the ones signoff printed.

| Stage | Measured, 2 cores |
|---|---|
| install (apt and pip, already present) | 7 s |
| CDL from the schematics | 1 s |
| layout | 13 s |
| template and LEF | 3 s |
| extraction (`signoff extract`, with three kit buffers) | 11 s |
| characterisation, tt and ss | 87 s |
| Liberty and Verilog | 6 s |
| test: unit tests, well check, flipped abutment and signoff run | 333 s |
| of which unit tests | 45 s |
| of which `make abut-flipped` (signoff's abutment on the flipped configuration) | 65 s |
| of which signoff drc | 57 s |
| of which signoff abutment | 71 s |
| of which signoff logic | 88 s |
| of which signoff arcs | 124 s |
| of which signoff spec (toggle, soa and hvgate benches) | 183 s |
| of which signoff faults (five entries) | 30 s |
| whole run | 461 s |

The signoff checks overlap in time, so their sum is more than the test stage.

## Benches

The benches were also run alone, with `signoff run --only spec` on the same clone and 2 cores,
in 114 s. signoff ran two bench runs at a time, one on each core, and each run took:

| Bench | Runs | Time of each run |
|---|---|---|
| toggle_duq_lsup_1 | tt, ss, tt at 3.6 V, ss at 3.6 V | 22, 11, 22, 14 s |
| toggle_duq_lsdn_1 | tt, ss, tt at 3.6 V, ss at 3.6 V | 14, 14, 17, 13 s |
| toggle_sg13g2_buf_1 | tt, ss | 9, 9 s |
| toggle_sg13g2_buf_2 | tt, ss | 11, 10 s |
| toggle_sg13g2_buf_4 | tt, ss | 13, 12 s |
| soa (duq_lsup_1, duq_lsdn_1) | tt and ss at 3.6 V | 13, 13 s |
| hvgate (duq_lsup_1, duq_lsdn_1) | one reading of the netlist | under 1 s |

The toggle benches of six shifters and three buffers project to about 4.1 minutes on 2 cores.
This is an estimate. Each of the four up-shifters is counted at 1.2 times duq_lsup_1 (83 s for
its four runs), because the keepers of duq_lsup_2 and duq_lsup_4 and the ISO devices of
duq_lsupiso_1 add devices. duq_lsdn_1 takes its measured 58 s, and duq_lsdn_4, with no row at
3.6 V, is counted at 1.2 times its two runs at tt and ss (34 s). With the three buffers (64 s)
that is 487 s of runs, 244 s on two cores.

## Projection for ten cells on 2 cores

This is an estimate, not a measurement. Characterisation is projected per arc: an arc of a
thick-oxide shifter costs what duq_lsup_1's did in the run of commit b313e58 (44 s for both
corners), and an arc of a thin cell what sg13g2_buf_1 cost when the characteriser was run on it
once (12 s for both corners, see Characterisation, Checks on the method). By this count the four
arcs of the run above would take 112 s, and they took 87 s. The ten cells have seven shifter
arcs (duq_lsupiso_1 has two) and six thin arcs. The four arcs of duq_div2q_1 are counted at
twice the thin cost, because the divider needs a clock and longer runs, and that method does
not exist yet. The signoff checks scale with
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
| signoff spec: toggle benches (4.1 min, above), soa for six cells (1 min), quad, chain, div2q_fmax and vddoff (3 min), and the routed check | 9 min |
| make abut-flipped, ten cells and their flipped copies under the 500-junction cap | 3 min |
| whole run, with no overlap between signoff checks | about 57 min |

If no two signoff checks overlapped, the margin to 60 minutes would be about 5%, under the 10%
that the plan asks for. They do overlap: in the measured run above, checks whose times add up to
553 s took about 220 s of the test stage, and with that factor the projection is about 40
minutes. The first measured run with the block decides. If time must be found, it comes first
from our own stages: the toggle grid below 400 MHz, the characterisation points and the
repeated runs at 3.6 V.

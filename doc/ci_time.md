# CI time

CI must finish within 60 minutes on a 2-core machine. The table gives the stages of one run of
`.ci/run` on a clean clone of commit d2ec136, limited to 2 cores with `taskset -c 0,1`, with an
empty HOME. The library then held duq_lsup_1 alone, with two faults and the own well check.
The signoff checks run inside the test stage, and their times are the ones signoff printed.

| Stage | Measured, 2 cores |
|---|---|
| install (apt and pip, already present) | 6 s |
| CDL from the schematic | 1 s |
| layout | 5 s |
| template and LEF | 1 s |
| test: unit tests, well check and signoff run | 99 s |
| of which signoff drc | 41 s |
| of which signoff abutment | 57 s |
| of which signoff faults (three entries) | 38 s |
| of which signoff lvs and pex (Magic extraction) | 3 s |
| whole run | 112 s |

The signoff checks overlap in time, so their sum is more than the test stage.

## Projection for ten cells on 2 cores

This is an estimate, not a measurement. drc scales with the number of cells (about 40 s each on
2 cores), abutment with the pairs of cells (capped at 500 junctions), and faults with the number
of entries (about 15 s each here). Characterisation and the block are the plan's own estimates,
because neither exists yet.

| Stage | Estimate, 2 cores |
|---|---|
| install, CDL, layouts, LEF | 1 min |
| characterisation, tt and ss | 7 min |
| block through routing | 9 min |
| unit tests and well check | 1 min |
| signoff drc, ten cells | 7 min |
| signoff abutment, ten cells | 5 min |
| signoff faults, six entries | 2 min |
| signoff logic, arcs, spec and routed | 10 min |
| whole run | about 42 min |

The margin to 60 minutes is about 30%. The first measured run with characterisation and the
block will replace the estimated rows.

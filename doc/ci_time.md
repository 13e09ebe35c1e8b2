# CI time

CI must finish within 60 minutes on a 2-core machine. The table gives the stages of one run of
`.ci/run` on a clean clone of commit c9ffff8, limited to 2 cores with `taskset -c 0,1`, with an
empty HOME. The library then held duq_lsup_1, duq_lsdn_1, duq_isolo_1, duq_div2q_1 and
duq_nor25_1, characterised at tt and ss, with the toggle benches of both shifters and three kit
buffers, the soa, hvgate, quad and div2q_fmax benches, six fault entries, the own well check and
the flipped abutment. The signoff checks run inside the test stage, and their times are the ones
signoff printed. Another job ran ngspice on the same machine during this run, unpinned, so some
of it ran on the same two cores and the times are an upper bound.

| Stage | Measured, 2 cores |
|---|---|
| install (apt and pip, already present) | 8 s |
| CDL from the schematics | 2 s |
| layout | 24 s |
| template and LEF | 4 s |
| extraction (`signoff extract`, with three kit buffers and sg13g2_dfrbp_1) | 17 s |
| characterisation, tt and ss | 362 s |
| Liberty and Verilog | 11 s |
| test: unit tests, well check, flipped abutment and signoff run | 723 s |
| of which unit tests (402) | 101 s |
| of which `make abut-flipped` (signoff's abutment on the flipped configuration) | 133 s |
| of which signoff drc | 51 s |
| of which signoff abutment | 144 s |
| of which signoff logic | 152 s |
| of which signoff arcs | 260 s |
| of which signoff spec (toggle, soa, hvgate, quad and div2q_fmax benches) | 420 s |
| of which signoff faults (six entries) | 56 s |
| whole run | 1152 s (19.2 minutes) |

The signoff checks overlap in time, so their sum is more than the test stage. The run of commit
a210b65, with the first three cells only, took 461 s: characterisation 87 s and the test stage
333 s. duq_div2q_1 accounts for most of the growth, in characterisation (its clocked arcs need
runs through the whole cycle, a pulse-width search and four leakage states) and in the spec
check (the 30 mismatch samples of the quad bench).

## With the chain bench

The run of `.ci/run` on a clean clone of commit 309ac0a, on 2 cores with `taskset -c 0,1`, an
empty HOME and nothing else running, took 1543 s (25.7 minutes). The library held the same five
cells, and signoff now also ran the chain bench. The host was slower than earlier the same day:
the tt run of the chain bench, alone on one core, took 59 s just after this CI run and 44 s
in the morning, so the times below run high against the tables above.

| Stage | Measured, 2 cores |
|---|---|
| install, CDL, layout, LEF and extraction | 81 s |
| characterisation, tt and ss | 568 s |
| Liberty and Verilog | 7 s |
| test: unit tests, well check, flipped abutment and signoff run | 887 s |
| of which unit tests (461) | 93 s |
| of which signoff spec | 621 s |

The chain bench's runs in it took 55 s at tt, 73 s at tt with VDDH 3.6 V, 150 s at ss, 132 s at
ss with VDDH 3.6 V and 35 s for the goal at 2000 MHz, 445 s of runs in all.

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

The quad and div2q_fmax benches were timed inside the CI run of commit c9ffff8, from their run
folders (signoff ran two runs at a time):

| Bench | Runs | Time of each run |
|---|---|---|
| quad (duq_div2q_1, duq_nor25_1) | tt, ss | 9, 11 s |
| quad, mismatch row | 30 samples at tt | 12.4 s on average, 373 s in all |
| div2q_fmax (duq_div2q_1, sg13g2_dfrbp_1) | tt, ss | 35, 19 s |

The characteriser's search for the min_period of duq_div2q_1 (Characterisation, Clocked cells)
was timed alone on one core with `taskset -c 0` on commit 64cd382: 46 s at tt (32 grid points in
8 runs) and 35 s at ss (20 points in 5 runs). In `make characterise` it runs in the same pool as
the cell's other runs, so on 2 cores it adds about half of that to the stage.

The toggle benches of six shifters and three buffers project to about 4.1 minutes on 2 cores.
This is an estimate. Each of the four up-shifters is counted at 1.2 times duq_lsup_1 (83 s for
its four runs), because the keepers of duq_lsup_2 and duq_lsup_4 and the ISO devices of
duq_lsupiso_1 add devices. duq_lsdn_1 takes its measured 58 s, and duq_lsdn_4, with no row at
3.6 V, is counted at 1.2 times its two runs at tt and ss (34 s). With the three buffers (64 s)
that is 487 s of runs, 244 s on two cores.

## Projection for ten cells on 2 cores

This is an estimate, not a measurement. It starts from the run of commit c9ffff8 above and adds
the five cells still to come and the block. Characterisation is projected per arc: an arc of a
thick-oxide shifter costs what duq_lsup_1's did in the run of commit b313e58 (44 s for both
corners), and an arc of a thin cell what sg13g2_buf_1 cost when the characteriser was run on it
once (12 s for both corners, see Characterisation, Checks on the method). The five cells add five
shifter arcs (duq_lsupiso_1 has two) and two thin arcs, about 4 minutes. The signoff checks grow
with the cells at the rates of the run above, the abutment check is capped at 500 junctions, the
toggle benches of four more shifters add about 2 minutes of runs on two cores, and the chain and
vddoff benches about 3. The block is the plan's own estimate.

| Stage | Estimate, 2 cores |
|---|---|
| install, CDL, layouts, LEF, extraction | 1 min |
| characterisation, tt and ss | 10 min |
| block through routing | 9 min |
| unit tests and well check | 2 min |
| signoff drc, ten cells | 2 min |
| signoff abutment, ten cells | 4 min |
| signoff logic, ten cells | 4 min |
| signoff arcs, ten cells | 8 min |
| signoff faults, six entries and the block's | 1 min |
| signoff spec: the benches above, four more toggle benches, soa for six cells, chain and vddoff | 12 min |
| make abut-flipped, ten cells and their flipped copies under the 500-junction cap | 4 min |
| whole run, with no overlap between signoff checks | about 57 min |

If no two signoff checks overlapped, the margin to 60 minutes would be about 5%, under the 10%
that the plan asks for. They do overlap: in the run above, checks whose times add up to 1101 s
took about 490 s of the test stage, and with that factor the projection is about 40 minutes. The
first measured run with the block decides. If time must be found, it comes first from our own
stages: the divider's characterisation points, the settling periods of the quad bench, which
runs 32 times, the toggle grid below 400 MHz and the repeated runs at 3.6 V.

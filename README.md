# duqshift

duqshift is a small cell library for IHP SG13G2 that carries CMOS clock phases from the 1.2 V
core into a 3.3 V domain. It holds double-height level shifters, isolation cells and a
quadrature divider with 25%-duty NOR gates, all of which abut the kit's sg13g2_stdcell cells
and are placed by OpenROAD beside them. Each cell is drawn by its own klayout.db script from the
kit's SG13_dev PCells, and no kit cell is copied or renamed.

## Cells

| Cell | Function | Supplies | State |
|---|---|---|---|
| duq_lsup_1 | X = A, 1.2 V to 3.3 V | VDD, VDDH, VSS | drawn and clean in drc, lvs and abutment; Liberty and Verilog at tt and ss; toggle, soa and hvgate rows met, goals open; on the phase path with the other cells, chain_phase and chain_width open |
| duq_lsup_2, duq_lsup_4 | X = A, stronger drives | VDD, VDDH, VSS | planned |
| duq_lsupiso_1 | X = A & !ISO, held low with VDD off | VDD, VDDH, VSS | planned |
| duq_lsdn_1 | X = A, 3.3 V to 1.2 V | VDD, VSS | drawn and clean in drc, lvs and abutment; Liberty and Verilog at tt and ss; toggle and hvgate rows met, its thin-oxide soa row open |
| duq_lsdn_4 | X = A, stronger drive | VDD, VSS | planned |
| duq_isolo_1 | isolation, output held low | VDD, VSS | drawn and clean in drc, lvs and abutment; Liberty and Verilog at tt and ss |
| duq_isohi_1 | isolation, output held high | VDD, VSS | planned |
| duq_div2q_1 | divide by 2, four quadrature phases | VDD, VSS | drawn and clean in drc, lvs and abutment; Liberty (two flip-flops on opposite edges) and Verilog at tt and ss; quad rows met at tt with CLK at equal edges and 50% duty, as from sg13g2_buf_2 or stronger (from sg13g2_buf_1 quad_phase and quad_width fail at tt); quad_phase_mismatch open; open at ss, where it divides up to 1600 MHz on a 100 MHz grid (2700 MHz at tt), the min_period of its Liberty |
| duq_nor25_1 | NOR2 with matched inputs, 25% phases | VDD, VSS | drawn and clean in drc, lvs and abutment; Liberty and Verilog at tt and ss; judged in the quad rows with duq_div2q_1; adjacent phases keep apart over mismatch at tt (quad_gap_mismatch met, 0.28 ps to spare) |

A cell is two kit rows high (7.56 um) on its own site, duq_double. Both outer rails are VSS and
the middle rail is VDD, so a cell sits on any even kit row in either vertical orientation. The
3.3 V supply VDDH enters on a Metal4 bar inside the cell, at the same x in every VDDH cell.
The documents in doc/ are Design notes (the circuits and their layouts), Benches (our own
benches and their results), Characterisation (the method of the Liberty tables and its
accuracy), CI time and Design review (the review of the plan and the cases found since).

## Set-up

    make          # builds the template, CDL, layouts, LEF, Liberty and Verilog into build/
    make test     # builds, runs the unit tests, the well check and the flipped abutment, then
                  # signoff on the result

`make update` copies the rebuilt generated views (template, CDL, LEF, Liberty and the specify
blocks of the Verilog models) over the committed ones. On the way to the Liberty, `make extract`
writes the netlist of each cell with `signoff extract`, and `make characterise` runs ngspice on
it at the specification's CI corners (tt and ss); `JOBS=N` sets the number of ngspice runs at
once.
`make abut-flipped` lays every cell beside its copy flipped about the middle rail, through
signoff's abutment check and a second configuration (signoff/flipped.toml), because signoff
itself places a double-height cell only upright and mirrored.
`make wells` is our own check of NW.b1 between the 1.2 V and 3.3 V wells of a cell, which the
kit's DRC deck does not apply inside a cell whose devices join both supplies. `make hvgate` runs
the own check that every gate on a net that can reach 3.3 V is thick and every thick device
there has its rated length. signoff runs it, the toggle benches (duqshift/toggle.py), the soa
bench (duqshift/soa.py), the quad bench (duqshift/quad.py), the chain bench
(duqshift/chain.py) and the divider rate bench (duqshift/divider.py) as benches of the
specification.
`make schematics` prints the schematic of each cell with xschem to build/doc/CELL.svg, from which
the schematics in doc/pictures/ are copied.
Two studies fill tables of the design notes and gate nothing. `make clk-drive` runs the quad
bench at tt with CLK from each kit buffer (signoff/clk_drive.toml), and `make mismatch-study`
runs the quad and chain benches on copies of the extracted netlists with the NOR and the
divider's output inverters scaled (duqshift/scaled.py), with 30 mismatch samples each. The
second takes about 10 minutes with `JOBS=6`.
`.ci/run` is what CI runs: it installs the Python packages of requirements.txt and a few
Debian packages, runs `make test` and prints signoff/pending.

## Tools

The flow needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout 0.30 with its Python
module, xschem 3.4, ngspice 45, Magic 8.3, Netgen and OpenSTA (`sta`, which the unit tests run on
our Liberty), and Python 3.11 with pytest, numpy and liberty-parser. liberty-parser (from PyPI, the parser of the librecell characteriser lctime)
reads the kit's Liberty and writes ours, so the project has no Liberty parser of its own.

Sign-off is the `signoff` command, which must be installed on the machine. It is configured by
signoff/duqshift.toml, which includes the locked specification signoff/duqshift.limits.toml.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending with its reason. The same file lists, under rows named plan:, the
cells, faults and cases of the requirements that are not built yet.

The requirements name klayout-pex or Magic 8.3 for extraction. We use Magic 8.3, through
`signoff extract`, because the characterisation must run on the very netlist that signoff
simulates again.

* A netlist without the cell
.subckt duq_other A X VDD VDDH VSS
rout X VSS 1k
.ends

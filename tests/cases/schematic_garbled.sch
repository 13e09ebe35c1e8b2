* duq_lsup_1, a netlist and not a schematic
.subckt duq_lsup_1 A X VDD VDDH VSS
.ends

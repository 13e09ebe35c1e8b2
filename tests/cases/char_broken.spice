* A stand-in for duq_lsup_1 that names a subcircuit nobody defines
.subckt duq_lsup_1 A X VDD VDDH VSS
xmissing A X VDD VSS missing_inverter
.ends

* test input for the LEF writer, without a port list
.subckt duq_case A X VDD VDDH VSS
.ends

* test input for the LEF writer
.subckt duq_case A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
.ends

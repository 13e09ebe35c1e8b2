* A stand-in for duq_lsup_1 whose output never leaves VSS
.subckt duq_lsup_1 A X VDD VDDH VSS
rout X VSS 1k
cin A VSS 2f
.ends

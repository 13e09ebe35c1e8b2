* hvgate: X is at the VDDH level with no channel to VDDH, A is at the VDD level
.subckt duq_lsup_1 A X VDD VDDH VSS
X1 o1 X VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 o2 A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends duq_lsup_1

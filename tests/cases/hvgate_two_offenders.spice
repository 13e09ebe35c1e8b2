* hvgate: two offenders, X25 written before X3
.subckt duq_lsup_1 A X VDD VDDH VSS
X25 VDDH n2i X VDDH sg13_lv_pmos w=2u l=0.13u
X0 n2i A VDDH VDDH sg13_hv_pmos w=1u l=0.5u
X3 n1 A VSS VSS sg13_hv_nmos w=1u l=0.59u
X1 n1 A VDDH VDDH sg13_hv_pmos w=1u l=0.5u
.ends duq_lsup_1

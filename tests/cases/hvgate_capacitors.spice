* hvgate: nets tied to VDDH only by capacitors
.subckt duq_lsup_1 A X VDD VDDH VSS
Cw0 VDDH c1 1.5e-16
X1 VDDH c2 cap_cmim w=5u l=5u
X2 VDDH c3 VSS cap_rfcmim w=5u l=5u wfeed=3u
X3 o1 c1 VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 o2 c2 VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 o3 c3 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends duq_lsup_1

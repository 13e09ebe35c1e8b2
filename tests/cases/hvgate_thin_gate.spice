* hvgate: a thin gate one channel from VDDH, and one reached only through VDD
.subckt duq_lsup_1 A X VDD VDDH VSS
X1 n1 A VDDH VDDH sg13_hv_pmos w=1u l=0.5u
X2 q n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 VDD A VDDH VDDH sg13_hv_pmos w=1u l=0.5u
X4 m A VDD VDD sg13_lv_pmos w=1u l=0.13u
X5 p m VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends duq_lsup_1

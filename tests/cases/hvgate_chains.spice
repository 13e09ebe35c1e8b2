* hvgate: thin gates two channels, a wire resistor and a kit resistor away from VDDH
.subckt duq_lsup_1 A X VDD VDDH VSS
X1 s1 A VDDH VDDH sg13_hv_pmos w=1u l=0.5u
X2 s2 A s1 VSS sg13_hv_nmos w=1u l=0.6u
X3 o1 s2 VSS VSS sg13_lv_nmos w=1u l=0.13u
Rw0 VDDH r1 12.5
X4 o2 r1 VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 VDDH r2 VSS rppd w=0.5u l=2u
X6 o3 r2 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends duq_lsup_1

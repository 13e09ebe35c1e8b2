* hvgate: thick devices on n1 just under and at their rated lengths, and a short one off it
.subckt duq_lsup_1 A X VDD VDDH VSS
X1 n1 A VSS VSS sg13_hv_nmos w=1u l=0.59u
X2 n1 A VSS VSS sg13_hv_nmos w=1u l=0.60u
X3 n1 A VDDH VDDH sg13_hv_pmos w=1u l=0.49u
X4 n1 A VDDH VDDH sg13_hv_pmos w=1u l=0.50u
X5 n1 A VSS VSS sg13_hv_nmos w=1u l=6e-07
X6 n1 A VSS VSS sg13_hv_nmos w=1u l=5.9e-07
X7 q A VSS VSS sg13_hv_nmos w=1u l=0.3u
X8 q A VDD VDD sg13_hv_pmos w=1u l=0.3u
.ends duq_lsup_1

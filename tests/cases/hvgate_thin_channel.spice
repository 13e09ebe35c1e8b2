* hvgate: thin devices with a drain or a bulk, but no gate, at 3.3 V
.subckt duq_lsup_1 A X VDD VDDH VSS
X1 n1 A VDDH VDDH sg13_hv_pmos w=1u l=0.5u
X2 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 s A VDD VDDH sg13_lv_pmos w=1u l=0.13u
.ends duq_lsup_1

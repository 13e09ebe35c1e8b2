* hvgate: an antenna diode, a model that the check does not know
.subckt duq_lsup_1 A X VDD VDDH VSS
X0 X A VDDH VDDH sg13_hv_pmos w=1u l=0.5u
X1 VSS X dantenna w=0.78u l=0.78u
.ends duq_lsup_1

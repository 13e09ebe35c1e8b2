* hvgate: a subcircuit that never ends
.subckt duq_lsup_1 A X VDD VDDH VSS
X0 X A VDDH VDDH sg13_hv_pmos w=1u l=0.5u

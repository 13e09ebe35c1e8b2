* hvgate: a transistor with three terminals
.subckt duq_lsup_1 A X VDD VDDH VSS
X0 X A VDDH sg13_hv_pmos w=1u l=0.5u
.ends duq_lsup_1

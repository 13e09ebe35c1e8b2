* hvgate: a length that is no number
.subckt duq_lsup_1 A X VDD VDDH VSS
X0 X A VDDH VDDH sg13_hv_pmos w=1u l=0.5.u
.ends duq_lsup_1

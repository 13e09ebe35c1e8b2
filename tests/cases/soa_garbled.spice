* A thick NMOS that lost its bulk
.subckt duq_case A X VDD VDDH VSS
X3 X ab VSS sg13_hv_nmos w=1.4u l=0.6u
.ends

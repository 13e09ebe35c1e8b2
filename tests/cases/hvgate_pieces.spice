* hvgate: the pieces of nets that resistance extraction writes, joined by wire resistors
.subckt duq_lsup_1 A X VDD VDDH VSS
X1 n1__t0 A VDDH__t1 VDDH__t0 sg13_hv_pmos w=1u l=0.5u
X2 n1__t1 A VSS__t2 VSS__t3 sg13_hv_nmos w=1u l=0.6u
X3 o1 b VSS__t4 VSS__t5 sg13_lv_nmos w=1u l=0.13u
X4 o2 n1__t1 VSS VSS sg13_lv_nmos w=1u l=0.13u
Rw0 VDDH VDDH__t0 3.1
Rw1 VDDH VDDH__t1 4.2
Rw2 n1__t0 n1__t1 8.5
Rw3 VSS__t2 VSS__t4 392019
Rw4 VSS__t4 VSS 2.4
Rw5 VSS__t3 VSS__t5 41199
.ends duq_lsup_1

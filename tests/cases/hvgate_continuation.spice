* hvgate: a header and a device split over continuation lines, with a comment between
.subckt duq_lsup_1 A X
+ VDD VDDH VSS
X1 n1 A VDDH VDDH
+ sg13_hv_pmos w=1u
* the length follows
+ l=0.45u
X2 q n1 VSS VSS sg13_lv_nmos w=1u
+ l=0.13u
.ends duq_lsup_1

* A behavioural stand-in for a shifter down whose figures follow in closed form: A swings to
* VDDH and switches at half of the 3.3 V of tt, X rises through 1 kOhm and falls through 2 kOhm
* into 5 fF at VDD, A carries 2 fF and leaks 10 GOhm to VSS, and 1 GOhm leaks from VDD to VSS
.subckt duq_lsdn_1 A X VDD VSS
bsw xi VSS v = v(VDD) / (1 + exp(-40 * (v(A) - 1.65)))
bout xi X i = (v(xi) - v(X)) / (v(xi) > v(X) ? 1e3 : 2e3)
cout X VSS 5f
cin A VSS 2f
rgate A VSS 10g
rleak VDD VSS 1g
.ends

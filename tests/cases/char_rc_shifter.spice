* A behavioural stand-in for duq_lsup_1 whose figures follow in closed form: X rises through 1 kOhm
* and falls through 2 kOhm into 5 fF, A carries 2 fF, and 1 GOhm leaks from VDDH to VSS
.subckt duq_lsup_1 A X VDD VDDH VSS
bsw xi VSS v = v(VDDH) / (1 + exp(-40 * (v(A) - v(VDD) / 2)))
bout xi X i = (v(xi) - v(X)) / (v(xi) > v(X) ? 1e3 : 2e3)
cout X VSS 5f
cin A VSS 2f
rleak VDDH VSS 1g
.ends

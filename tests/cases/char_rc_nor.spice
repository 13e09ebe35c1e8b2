* A behavioural NOR2 whose figures follow in closed form: Y rises through 1 kOhm and falls
* through 2 kOhm into 5 fF, and each input carries 2 fF
.subckt duq_case_nor A B Y VDD VSS
bsw yi VSS v = v(VDD) / (1 + exp(40 * (v(A) - v(VDD) / 2))) / (1 + exp(40 * (v(B) - v(VDD) / 2)))
bout yi Y i = (v(yi) - v(Y)) / (v(yi) > v(Y) ? 1e3 : 2e3)
cout Y VSS 5f
cina A VSS 2f
cinb B VSS 2f
.ends

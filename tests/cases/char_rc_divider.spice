* A behavioural stand-in for duq_div2q_1 whose figures follow in closed form. Latch A is open
* while CLK is above half of VDD, and latch B while CLK is a share gap of VDD below that, so the
* two are never open together. While its latch is open, a storage node moves through its own
* time constant (up for a rising node of A, down for a falling one, bee for B); while it is
* closed, a keeper holds it at its nearer rail. Each output follows its node through 1 kOhm
* (rise) or 2 kOhm (fall) into 5 fF, CLK carries 2 fF, and 1 GOhm leaks from VDD to VSS.
* The latches are stiff against the time step, and trapezoidal integration rings on them.
.option method=gear
.param up=1p down=1p bee=1p gap=0.02 keep=1n
.func above(x) {1 / (1 + exp(-500 * (x - 0.5)))}
.func near(x) {1 / (1 + exp(-50 * (x - 0.5)))}
.subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS
ca iqa VSS 10f
cb iqb VSS 10f
ea iqa_n VSS VDD iqa 1
eb iqb_n VSS VDD iqb 1
bopena opena VSS v = above(v(CLK) / v(VDD))
bopenb openb VSS v = 1 - above(v(CLK) / v(VDD) + {gap})
bwa VSS iqa i = v(opena) * (v(VDD) * near(v(iqb_n) / v(VDD)) - v(iqa)) * 10f
+ / (v(VDD) * near(v(iqb_n) / v(VDD)) > v(iqa) ? {up} : {down})
+ + (1 - v(opena)) * (v(VDD) * near(v(iqa) / v(VDD)) - v(iqa)) * 10f / {keep}
bwb VSS iqb i = v(openb) * (v(VDD) * near(v(iqa) / v(VDD)) - v(iqb)) * 10f / {bee}
+ + (1 - v(openb)) * (v(VDD) * near(v(iqb) / v(VDD)) - v(iqb)) * 10f / {keep}
b0 x0 VSS v = v(VDD) * above(v(iqa) / v(VDD))
b90 x90 VSS v = v(VDD) * above(v(iqb) / v(VDD))
b180 x180 VSS v = v(VDD) * above(v(iqa_n) / v(VDD))
b270 x270 VSS v = v(VDD) * above(v(iqb_n) / v(VDD))
bo0 x0 Q0 i = (v(x0) - v(Q0)) / (v(x0) > v(Q0) ? 1e3 : 2e3)
bo90 x90 Q90 i = (v(x90) - v(Q90)) / (v(x90) > v(Q90) ? 1e3 : 2e3)
bo180 x180 Q180 i = (v(x180) - v(Q180)) / (v(x180) > v(Q180) ? 1e3 : 2e3)
bo270 x270 Q270 i = (v(x270) - v(Q270)) / (v(x270) > v(Q270) ? 1e3 : 2e3)
co0 Q0 VSS 5f
co90 Q90 VSS 5f
co180 Q180 VSS 5f
co270 Q270 VSS 5f
cin CLK VSS 2f
rleak VDD VSS 1g
.ends

* duq_div2q_1 built of single-ended static latches, with the clock and output sizes of the first
* differential sizing: each latch writes iqa or iqb through a clocked inverter, makes iqa_n or
* iqb_n with an inverter, and holds through a clocked feedback inverter, so the complement of each
* pair switches one inverter later
.subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS
* clock and its complement
Xi0n n0 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xi0p n0 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xi1n ck n0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xi1p ck n0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xtgn ckb VDD n0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xtgp ckb VSS n0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* latch A, open while CLK is high: iqa = !iqb
Xan1 an iqb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xan2 iqa ck an VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xap1 ap iqb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xap2 iqa ckb ap VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xacn iqa_n iqa VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xacp iqa_n iqa VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xafn1 afn iqa_n VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Xafn2 iqa ckb afn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Xafp1 afp iqa_n VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
Xafp2 iqa ck afp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* latch B, open while CLK is low: iqb = iqa
Xbn1 bn iqa_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xbn2 iqb ckb bn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xbp1 bp iqa_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xbp2 iqb ck bp VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xbcn iqb_n iqb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xbcp iqb_n iqb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xbfn1 bfn iqb_n VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Xbfn2 iqb ck bfn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Xbfp1 bfp iqb_n VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
Xbfp2 iqb ckb bfp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* output buffers
Xo0n Q0 iqa_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xo0p Q0 iqa_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xo180n Q180 iqa VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xo180p Q180 iqa VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xo90n Q90 iqb_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xo90p Q90 iqb_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xo270n Q270 iqb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xo270p Q270 iqb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

* stand-in schematic netlist of duq_div2q_1 (first sizing), not the final cell
.subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS
Xi0n n0 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xi0p n0 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xi1n ck n0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xi1p ck n0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xtgn ckb VDD n0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xtgp ckb VSS n0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xca1n1 ca1_n iqb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xca1n2 iqa ck ca1_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xca1p1 ca1_p iqb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xca1p2 iqa ckb ca1_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xca2n1 ca2_n iqb_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xca2n2 iqa_n ck ca2_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xca2p1 ca2_p iqb_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xca2p2 iqa_n ckb ca2_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xcb1n1 cb1_n iqa_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xcb1n2 iqb ckb cb1_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xcb1p1 cb1_p iqa_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xcb1p2 iqb ck cb1_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xcb2n1 cb2_n iqa VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xcb2n2 iqb_n ckb cb2_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xcb2p1 cb2_p iqa VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xcb2p2 iqb_n ck cb2_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xkiqan iqa_n iqa VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
Xkiqap iqa_n iqa VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
Xkiqa_nn iqa iqa_n VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
Xkiqa_np iqa iqa_n VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
Xkiqbn iqb_n iqb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
Xkiqbp iqb_n iqb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
Xkiqb_nn iqb iqb_n VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
Xkiqb_np iqb iqb_n VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
Xo0n Q0 iqa_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xo0p Q0 iqa_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xo180n Q180 iqa VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xo180p Q180 iqa VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xo90n Q90 iqb_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xo90p Q90 iqb_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xo270n Q270 iqb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xo270p Q270 iqb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

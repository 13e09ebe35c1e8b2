* stand-in schematic netlist of duq_nor25_1, not the final cell
.subckt duq_nor25_1 A B Y VDD VSS
Xn1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xn2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xp1 s1 A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
Xp2 Y B s1 VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
Xp3 s2 B VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
Xp4 Y A s2 VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ends

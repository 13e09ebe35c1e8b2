v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duq_div2q_1: divide by 2 with four phases, two differential latches in a ring} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 250 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 2460 950 0 0 {name=p2 lab=Q0}
C {devices/opin.sym} 2460 250 0 0 {name=p3 lab=Q90}
C {devices/opin.sym} 2820 950 0 0 {name=p4 lab=Q180}
C {devices/opin.sym} 2820 250 0 0 {name=p5 lab=Q270}
C {devices/iopin.sym} 40 0 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 500 0 1 {name=p7 lab=VSS}
T {clock generator} 0 -100 0 0 0.3 0.3 {}
T {ck: two inverters, the first one small} 0 -40 0 0 0.25 0.25 {}
T {ckb: three inverters} 0 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 880 0 0 {name=M6
l=0.13u
w=1.12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1020 0 0 {name=M5
l=0.13u
w=0.74u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 700 180 850 {}
N 180 1050 180 1200 {}
N 180 910 180 950 {}
N 180 950 180 990 {}
N 140 880 140 950 {}
N 140 950 140 1020 {}
N 180 880 260 880 {}
N 260 700 260 880 {}
N 180 1020 260 1020 {}
N 260 1020 260 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 880 0 0 {name=M8
l=0.13u
w=1.12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1020 0 0 {name=M7
l=0.13u
w=0.74u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 360 700 360 850 {}
N 360 1050 360 1200 {}
N 360 910 360 950 {}
N 360 950 360 990 {}
N 320 880 320 950 {}
N 320 950 320 1020 {}
N 360 880 440 880 {}
N 440 700 440 880 {}
N 360 1020 440 1020 {}
N 440 1020 440 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M10
l=0.13u
w=1.12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1020 0 0 {name=M9
l=0.13u
w=0.74u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 700 540 850 {}
N 540 1050 540 1200 {}
N 540 910 540 950 {}
N 540 950 540 990 {}
N 500 880 500 950 {}
N 500 950 500 1020 {}
N 540 880 620 880 {}
N 620 700 620 880 {}
N 540 1020 620 1020 {}
N 620 1020 620 1200 {}
N 40 950 140 950 {}
N 180 950 320 950 {}
N 360 950 500 950 {}
N 540 950 660 950 {}
C {devices/lab_pin.sym} 40 950 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_wire.sym} 250 950 0 0 {name=l6 sig_type=std_logic lab=na}
C {devices/lab_wire.sym} 430 950 0 0 {name=l4 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 660 950 2 0 {name=l7 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 180 0 0 {name=M2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 320 0 0 {name=M1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 180 0 0 {name=M4
l=0.13u
w=1.12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=M3
l=0.13u
w=0.74u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 340 250 0 0 {name=l1 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 600 250 2 0 {name=l2 sig_type=std_logic lab=ck}
T {latch B, open while CLK is low: iqb = !iqa_n, iqb_n = !iqa} 760 -100 0 0 0.3 0.3 {}
T {clocked inverter to iqb, two half stacks} 760 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 80 0 1 {name=M34
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 1 {name=M33
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 1 {name=M31
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 1 {name=M32
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 130 0 0 {name=l8 sig_type=std_logic lab=b1pl}
C {devices/lab_pin.sym} 880 370 0 0 {name=l9 sig_type=std_logic lab=b1nl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 80 0 0 {name=M38
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 180 0 0 {name=M37
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 320 0 0 {name=M35
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 420 0 0 {name=M36
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 130 2 0 {name=l10 sig_type=std_logic lab=b1pr}
C {devices/lab_pin.sym} 1080 370 2 0 {name=l11 sig_type=std_logic lab=b1nr}
C {devices/lab_wire.sym} 990 80 0 0 {name=l12 sig_type=std_logic lab=iqa_n}
C {devices/lab_wire.sym} 990 180 0 0 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_wire.sym} 990 320 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {devices/lab_wire.sym} 990 420 0 0 {name=l15 sig_type=std_logic lab=iqa_n}
T {keeper} 1240 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 180 0 1 {name=M48
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 320 0 1 {name=M47
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1210 250 0 0 {name=l16 sig_type=std_logic lab=iqb}
C {devices/lab_pin.sym} 1400 250 2 0 {name=l17 sig_type=std_logic lab=iqb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 180 0 0 {name=M50
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 320 0 0 {name=M49
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l18 sig_type=std_logic lab=iqb}
T {clocked inverter to iqb_n, two half stacks} 1740 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 80 0 1 {name=M42
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 180 0 1 {name=M41
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 320 0 1 {name=M39
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 420 0 1 {name=M40
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 130 0 0 {name=l19 sig_type=std_logic lab=b2pl}
C {devices/lab_pin.sym} 1860 370 0 0 {name=l20 sig_type=std_logic lab=b2nl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 80 0 0 {name=M46
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 180 0 0 {name=M45
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 320 0 0 {name=M43
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 420 0 0 {name=M44
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 130 2 0 {name=l21 sig_type=std_logic lab=b2pr}
C {devices/lab_pin.sym} 2060 370 2 0 {name=l22 sig_type=std_logic lab=b2nr}
C {devices/lab_wire.sym} 1970 80 0 0 {name=l23 sig_type=std_logic lab=iqa}
C {devices/lab_wire.sym} 1970 180 0 0 {name=l24 sig_type=std_logic lab=ck}
C {devices/lab_wire.sym} 1970 320 0 0 {name=l25 sig_type=std_logic lab=ckb}
C {devices/lab_wire.sym} 1970 420 0 0 {name=l26 sig_type=std_logic lab=iqa}
C {devices/lab_wire.sym} 1750 250 0 0 {name=l27 sig_type=std_logic lab=iqb_n}
T {latch A, open while CLK is high: iqa = !iqb, iqa_n = !iqb_n} 760 600 0 0 0.3 0.3 {}
T {clocked inverter to iqa, two half stacks} 760 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 1 {name=M14
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 1 {name=M13
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1020 0 1 {name=M11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1120 0 1 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 830 0 0 {name=l28 sig_type=std_logic lab=a1pl}
C {devices/lab_pin.sym} 880 1070 0 0 {name=l29 sig_type=std_logic lab=a1nl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 780 0 0 {name=M18
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 880 0 0 {name=M17
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1020 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1120 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 830 2 0 {name=l30 sig_type=std_logic lab=a1pr}
C {devices/lab_pin.sym} 1080 1070 2 0 {name=l31 sig_type=std_logic lab=a1nr}
C {devices/lab_wire.sym} 990 780 0 0 {name=l32 sig_type=std_logic lab=iqb}
C {devices/lab_wire.sym} 990 880 0 0 {name=l33 sig_type=std_logic lab=ckb}
C {devices/lab_wire.sym} 990 1020 0 0 {name=l34 sig_type=std_logic lab=ck}
C {devices/lab_wire.sym} 990 1120 0 0 {name=l35 sig_type=std_logic lab=iqb}
T {keeper} 1240 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 880 0 1 {name=M28
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1020 0 1 {name=M27
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1210 950 0 0 {name=l36 sig_type=std_logic lab=iqa}
C {devices/lab_pin.sym} 1400 950 2 0 {name=l37 sig_type=std_logic lab=iqa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 880 0 0 {name=M30
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1020 0 0 {name=M29
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l38 sig_type=std_logic lab=iqa}
T {clocked inverter to iqa_n, two half stacks} 1740 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 780 0 1 {name=M22
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 880 0 1 {name=M21
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1020 0 1 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1120 0 1 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 830 0 0 {name=l39 sig_type=std_logic lab=a2pl}
C {devices/lab_pin.sym} 1860 1070 0 0 {name=l40 sig_type=std_logic lab=a2nl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 780 0 0 {name=M26
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 880 0 0 {name=M25
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1020 0 0 {name=M23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1120 0 0 {name=M24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 830 2 0 {name=l41 sig_type=std_logic lab=a2pr}
C {devices/lab_pin.sym} 2060 1070 2 0 {name=l42 sig_type=std_logic lab=a2nr}
C {devices/lab_wire.sym} 1970 780 0 0 {name=l43 sig_type=std_logic lab=iqb_n}
C {devices/lab_wire.sym} 1970 880 0 0 {name=l44 sig_type=std_logic lab=ckb}
C {devices/lab_wire.sym} 1970 1020 0 0 {name=l45 sig_type=std_logic lab=ck}
C {devices/lab_wire.sym} 1970 1120 0 0 {name=l46 sig_type=std_logic lab=iqb_n}
C {devices/lab_wire.sym} 1750 950 0 0 {name=l47 sig_type=std_logic lab=iqa_n}
T {outputs Q90 and Q270} 2220 -100 0 0 0.3 0.3 {}
T {outputs Q0 and Q180} 2220 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 180 0 0 {name=M56
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 320 0 0 {name=M55
l=0.13u
w=1.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 180 0 0 {name=M58
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 320 0 0 {name=M57
l=0.13u
w=1.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 250 0 0 {name=l48 sig_type=std_logic lab=iqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 880 0 0 {name=M52
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1020 0 0 {name=M51
l=0.13u
w=1.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 880 0 0 {name=M54
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1020 0 0 {name=M53
l=0.13u
w=1.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 950 0 0 {name=l49 sig_type=std_logic lab=iqa}
C {devices/lab_pin.sym} 40 700 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 240 0 240 150 {}
N 240 350 240 500 {}
N 240 210 240 250 {}
N 240 250 240 290 {}
N 200 180 200 250 {}
N 200 250 200 320 {}
N 240 180 320 180 {}
N 320 0 320 180 {}
N 240 320 320 320 {}
N 320 320 320 500 {}
N 40 250 200 250 {}
N 480 0 480 150 {}
N 480 350 480 500 {}
N 480 210 480 250 {}
N 480 250 480 290 {}
N 440 180 440 250 {}
N 440 250 440 320 {}
N 480 180 560 180 {}
N 560 0 560 180 {}
N 480 320 560 320 {}
N 560 320 560 500 {}
N 240 250 340 250 {}
N 340 250 440 250 {}
N 480 250 600 250 {}
N 880 0 880 50 {}
N 880 110 880 130 {}
N 880 130 880 150 {}
N 880 210 880 250 {}
N 880 250 880 290 {}
N 880 350 880 370 {}
N 880 370 880 390 {}
N 880 450 880 500 {}
N 800 80 880 80 {}
N 800 180 880 180 {}
N 800 0 800 80 {}
N 800 80 800 180 {}
N 800 320 880 320 {}
N 800 420 880 420 {}
N 800 320 800 420 {}
N 800 420 800 500 {}
N 1080 0 1080 50 {}
N 1080 110 1080 130 {}
N 1080 130 1080 150 {}
N 1080 210 1080 250 {}
N 1080 250 1080 290 {}
N 1080 350 1080 370 {}
N 1080 370 1080 390 {}
N 1080 450 1080 500 {}
N 1080 80 1160 80 {}
N 1080 180 1160 180 {}
N 1160 0 1160 80 {}
N 1160 80 1160 180 {}
N 1080 320 1160 320 {}
N 1080 420 1160 420 {}
N 1160 320 1160 420 {}
N 1160 420 1160 500 {}
N 920 80 990 80 {}
N 990 80 1040 80 {}
N 920 180 990 180 {}
N 990 180 1040 180 {}
N 920 320 990 320 {}
N 990 320 1040 320 {}
N 920 420 990 420 {}
N 990 420 1040 420 {}
N 880 250 1080 250 {}
N 1320 0 1320 150 {}
N 1320 350 1320 500 {}
N 1320 210 1320 250 {}
N 1320 250 1320 290 {}
N 1360 180 1360 250 {}
N 1360 250 1360 320 {}
N 1240 180 1320 180 {}
N 1240 0 1240 180 {}
N 1240 320 1320 320 {}
N 1240 320 1240 500 {}
N 1080 250 1200 250 {}
N 1200 250 1210 250 {}
N 1210 250 1320 250 {}
N 1360 250 1400 250 {}
N 1600 0 1600 150 {}
N 1600 350 1600 500 {}
N 1600 210 1600 250 {}
N 1600 250 1600 290 {}
N 1560 180 1560 250 {}
N 1560 250 1560 320 {}
N 1600 180 1680 180 {}
N 1680 0 1680 180 {}
N 1600 320 1680 320 {}
N 1680 320 1680 500 {}
N 1520 250 1560 250 {}
N 1860 0 1860 50 {}
N 1860 110 1860 130 {}
N 1860 130 1860 150 {}
N 1860 210 1860 250 {}
N 1860 250 1860 290 {}
N 1860 350 1860 370 {}
N 1860 370 1860 390 {}
N 1860 450 1860 500 {}
N 1780 80 1860 80 {}
N 1780 180 1860 180 {}
N 1780 0 1780 80 {}
N 1780 80 1780 180 {}
N 1780 320 1860 320 {}
N 1780 420 1860 420 {}
N 1780 320 1780 420 {}
N 1780 420 1780 500 {}
N 2060 0 2060 50 {}
N 2060 110 2060 130 {}
N 2060 130 2060 150 {}
N 2060 210 2060 250 {}
N 2060 250 2060 290 {}
N 2060 350 2060 370 {}
N 2060 370 2060 390 {}
N 2060 450 2060 500 {}
N 2060 80 2140 80 {}
N 2060 180 2140 180 {}
N 2140 0 2140 80 {}
N 2140 80 2140 180 {}
N 2060 320 2140 320 {}
N 2060 420 2140 420 {}
N 2140 320 2140 420 {}
N 2140 420 2140 500 {}
N 1900 80 1970 80 {}
N 1970 80 2020 80 {}
N 1900 180 1970 180 {}
N 1970 180 2020 180 {}
N 1900 320 1970 320 {}
N 1970 320 2020 320 {}
N 1900 420 1970 420 {}
N 1970 420 2020 420 {}
N 1860 250 2060 250 {}
N 1600 250 1730 250 {}
N 1730 250 1750 250 {}
N 1750 250 1860 250 {}
N 880 700 880 750 {}
N 880 810 880 830 {}
N 880 830 880 850 {}
N 880 910 880 950 {}
N 880 950 880 990 {}
N 880 1050 880 1070 {}
N 880 1070 880 1090 {}
N 880 1150 880 1200 {}
N 800 780 880 780 {}
N 800 880 880 880 {}
N 800 700 800 780 {}
N 800 780 800 880 {}
N 800 1020 880 1020 {}
N 800 1120 880 1120 {}
N 800 1020 800 1120 {}
N 800 1120 800 1200 {}
N 1080 700 1080 750 {}
N 1080 810 1080 830 {}
N 1080 830 1080 850 {}
N 1080 910 1080 950 {}
N 1080 950 1080 990 {}
N 1080 1050 1080 1070 {}
N 1080 1070 1080 1090 {}
N 1080 1150 1080 1200 {}
N 1080 780 1160 780 {}
N 1080 880 1160 880 {}
N 1160 700 1160 780 {}
N 1160 780 1160 880 {}
N 1080 1020 1160 1020 {}
N 1080 1120 1160 1120 {}
N 1160 1020 1160 1120 {}
N 1160 1120 1160 1200 {}
N 920 780 990 780 {}
N 990 780 1040 780 {}
N 920 880 990 880 {}
N 990 880 1040 880 {}
N 920 1020 990 1020 {}
N 990 1020 1040 1020 {}
N 920 1120 990 1120 {}
N 990 1120 1040 1120 {}
N 880 950 1080 950 {}
N 1320 700 1320 850 {}
N 1320 1050 1320 1200 {}
N 1320 910 1320 950 {}
N 1320 950 1320 990 {}
N 1360 880 1360 950 {}
N 1360 950 1360 1020 {}
N 1240 880 1320 880 {}
N 1240 700 1240 880 {}
N 1240 1020 1320 1020 {}
N 1240 1020 1240 1200 {}
N 1080 950 1200 950 {}
N 1200 950 1210 950 {}
N 1210 950 1320 950 {}
N 1360 950 1400 950 {}
N 1600 700 1600 850 {}
N 1600 1050 1600 1200 {}
N 1600 910 1600 950 {}
N 1600 950 1600 990 {}
N 1560 880 1560 950 {}
N 1560 950 1560 1020 {}
N 1600 880 1680 880 {}
N 1680 700 1680 880 {}
N 1600 1020 1680 1020 {}
N 1680 1020 1680 1200 {}
N 1520 950 1560 950 {}
N 1860 700 1860 750 {}
N 1860 810 1860 830 {}
N 1860 830 1860 850 {}
N 1860 910 1860 950 {}
N 1860 950 1860 990 {}
N 1860 1050 1860 1070 {}
N 1860 1070 1860 1090 {}
N 1860 1150 1860 1200 {}
N 1780 780 1860 780 {}
N 1780 880 1860 880 {}
N 1780 700 1780 780 {}
N 1780 780 1780 880 {}
N 1780 1020 1860 1020 {}
N 1780 1120 1860 1120 {}
N 1780 1020 1780 1120 {}
N 1780 1120 1780 1200 {}
N 2060 700 2060 750 {}
N 2060 810 2060 830 {}
N 2060 830 2060 850 {}
N 2060 910 2060 950 {}
N 2060 950 2060 990 {}
N 2060 1050 2060 1070 {}
N 2060 1070 2060 1090 {}
N 2060 1150 2060 1200 {}
N 2060 780 2140 780 {}
N 2060 880 2140 880 {}
N 2140 700 2140 780 {}
N 2140 780 2140 880 {}
N 2060 1020 2140 1020 {}
N 2060 1120 2140 1120 {}
N 2140 1020 2140 1120 {}
N 2140 1120 2140 1200 {}
N 1900 780 1970 780 {}
N 1970 780 2020 780 {}
N 1900 880 1970 880 {}
N 1970 880 2020 880 {}
N 1900 1020 1970 1020 {}
N 1970 1020 2020 1020 {}
N 1900 1120 1970 1120 {}
N 1970 1120 2020 1120 {}
N 1860 950 2060 950 {}
N 1600 950 1730 950 {}
N 1730 950 1750 950 {}
N 1750 950 1860 950 {}
N 2340 0 2340 150 {}
N 2340 350 2340 500 {}
N 2340 210 2340 250 {}
N 2340 250 2340 290 {}
N 2300 180 2300 250 {}
N 2300 250 2300 320 {}
N 2340 180 2420 180 {}
N 2420 0 2420 180 {}
N 2340 320 2420 320 {}
N 2420 320 2420 500 {}
N 2060 250 2300 250 {}
N 2340 250 2460 250 {}
N 2700 0 2700 150 {}
N 2700 350 2700 500 {}
N 2700 210 2700 250 {}
N 2700 250 2700 290 {}
N 2660 180 2660 250 {}
N 2660 250 2660 320 {}
N 2700 180 2780 180 {}
N 2780 0 2780 180 {}
N 2700 320 2780 320 {}
N 2780 320 2780 500 {}
N 2600 250 2660 250 {}
N 2700 250 2820 250 {}
N 2340 700 2340 850 {}
N 2340 1050 2340 1200 {}
N 2340 910 2340 950 {}
N 2340 950 2340 990 {}
N 2300 880 2300 950 {}
N 2300 950 2300 1020 {}
N 2340 880 2420 880 {}
N 2420 700 2420 880 {}
N 2340 1020 2420 1020 {}
N 2420 1020 2420 1200 {}
N 2060 950 2300 950 {}
N 2340 950 2460 950 {}
N 2700 700 2700 850 {}
N 2700 1050 2700 1200 {}
N 2700 910 2700 950 {}
N 2700 950 2700 990 {}
N 2660 880 2660 950 {}
N 2660 950 2660 1020 {}
N 2700 880 2780 880 {}
N 2780 700 2780 880 {}
N 2700 1020 2780 1020 {}
N 2780 1020 2780 1200 {}
N 2600 950 2660 950 {}
N 2700 950 2820 950 {}
N 40 0 240 0 {}
N 240 0 320 0 {}
N 320 0 480 0 {}
N 480 0 560 0 {}
N 560 0 800 0 {}
N 800 0 880 0 {}
N 880 0 1080 0 {}
N 1080 0 1160 0 {}
N 1160 0 1240 0 {}
N 1240 0 1320 0 {}
N 1320 0 1600 0 {}
N 1600 0 1680 0 {}
N 1680 0 1780 0 {}
N 1780 0 1860 0 {}
N 1860 0 2060 0 {}
N 2060 0 2140 0 {}
N 2140 0 2340 0 {}
N 2340 0 2420 0 {}
N 2420 0 2700 0 {}
N 2700 0 2780 0 {}
N 2780 0 2840 0 {}
N 40 500 240 500 {}
N 240 500 320 500 {}
N 320 500 480 500 {}
N 480 500 560 500 {}
N 560 500 800 500 {}
N 800 500 880 500 {}
N 880 500 1080 500 {}
N 1080 500 1160 500 {}
N 1160 500 1240 500 {}
N 1240 500 1320 500 {}
N 1320 500 1600 500 {}
N 1600 500 1680 500 {}
N 1680 500 1780 500 {}
N 1780 500 1860 500 {}
N 1860 500 2060 500 {}
N 2060 500 2140 500 {}
N 2140 500 2340 500 {}
N 2340 500 2420 500 {}
N 2420 500 2700 500 {}
N 2700 500 2780 500 {}
N 2780 500 2840 500 {}
N 40 700 320 700 {}
N 320 700 480 700 {}
N 480 700 560 700 {}
N 560 700 800 700 {}
N 800 700 880 700 {}
N 880 700 1080 700 {}
N 1080 700 1160 700 {}
N 1160 700 1240 700 {}
N 1240 700 1320 700 {}
N 1320 700 1600 700 {}
N 1600 700 1680 700 {}
N 1680 700 1780 700 {}
N 1780 700 1860 700 {}
N 1860 700 2060 700 {}
N 2060 700 2140 700 {}
N 2140 700 2340 700 {}
N 2340 700 2420 700 {}
N 2420 700 2700 700 {}
N 2700 700 2780 700 {}
N 2780 700 2840 700 {}
N 40 1200 320 1200 {}
N 320 1200 480 1200 {}
N 480 1200 560 1200 {}
N 560 1200 800 1200 {}
N 800 1200 880 1200 {}
N 880 1200 1080 1200 {}
N 1080 1200 1160 1200 {}
N 1160 1200 1240 1200 {}
N 1240 1200 1320 1200 {}
N 1320 1200 1600 1200 {}
N 1600 1200 1680 1200 {}
N 1680 1200 1780 1200 {}
N 1780 1200 1860 1200 {}
N 1860 1200 2060 1200 {}
N 2060 1200 2140 1200 {}
N 2140 1200 2340 1200 {}
N 2340 1200 2420 1200 {}
N 2420 1200 2700 1200 {}
N 2700 1200 2780 1200 {}
N 2780 1200 2840 1200 {}

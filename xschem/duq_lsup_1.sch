v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duq_lsup_1: 1.2 V to 3.3 V level shifter, pulsed DCVS with split output} -80 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -60 -460 0 0 {name=p1 lab=A}
C {devices/opin.sym} -60 -430 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -60 -400 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -60 -370 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -60 -340 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -360 0 0 {name=M1
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -390 0 0 {name=l6 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -360 0 0 {name=l8 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {input inverters} 60 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -360 0 0 {name=M2
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l10 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 360 -390 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l12 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -360 0 0 {name=M3
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -390 0 0 {name=l14 sig_type=std_logic lab=abb}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l16 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -360 0 0 {name=M4
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l18 sig_type=std_logic lab=abb}
C {devices/lab_pin.sym} 800 -390 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l20 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 800 -360 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -360 0 0 {name=M5
l=0.6u
w=4.2u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -390 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l24 sig_type=std_logic lab=abb}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {pull-downs} 940 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -360 0 0 {name=M6
l=0.6u
w=4.2u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -390 0 0 {name=l26 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -360 0 0 {name=l28 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1240 -360 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -180 0 0 {name=M7
l=0.5u
w=2.8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l30 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 140 -210 0 0 {name=l31 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l32 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 140 -180 0 0 {name=l33 sig_type=std_logic lab=VDDH}
T {pulsed pull-ups} 60 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -180 0 0 {name=M8
l=0.5u
w=2.1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 360 -210 0 0 {name=l35 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l36 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l37 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -180 0 0 {name=M9
l=0.5u
w=2.8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l38 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 580 -210 0 0 {name=l39 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l40 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l41 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -180 0 0 {name=M10
l=0.5u
w=2.1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l42 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 800 -210 0 0 {name=l43 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l44 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l45 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -180 0 0 {name=M11
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l47 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l48 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l49 sig_type=std_logic lab=VDDH}
T {keepers} 940 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -180 0 0 {name=M12
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -150 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1240 -210 0 0 {name=l51 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l52 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l53 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 0 {name=M13
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l54 sig_type=std_logic lab=n1i}
C {devices/lab_pin.sym} 140 30 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 0 0 0 {name=l56 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 140 0 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {cut-off delay} 60 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=M14
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 30 0 0 {name=l58 sig_type=std_logic lab=n1i}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l59 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 320 0 0 0 {name=l60 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 360 0 0 0 {name=l61 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M15
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l62 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 580 30 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 0 0 0 {name=l64 sig_type=std_logic lab=n1i}
C {devices/lab_pin.sym} 580 0 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=M16
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 30 0 0 {name=l66 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l67 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 760 0 0 0 {name=l68 sig_type=std_logic lab=n1i}
C {devices/lab_pin.sym} 800 0 0 0 {name=l69 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M17
l=0.6u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l70 sig_type=std_logic lab=n2i}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l72 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 0 0 0 {name=M18
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l74 sig_type=std_logic lab=n2i}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l75 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l76 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l77 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 180 0 0 {name=M19
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 150 0 0 {name=l78 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 140 210 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 180 0 0 {name=l80 sig_type=std_logic lab=n2i}
C {devices/lab_pin.sym} 140 180 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 180 0 0 {name=M20
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 210 0 0 {name=l82 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 360 150 0 0 {name=l83 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 320 180 0 0 {name=l84 sig_type=std_logic lab=n2i}
C {devices/lab_pin.sym} 360 180 0 0 {name=l85 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 180 0 0 {name=M21
l=0.6u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 150 0 0 {name=l86 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 210 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 180 0 0 {name=l88 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 180 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {output} 500 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 180 0 0 {name=M22
l=0.5u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 210 0 0 {name=l90 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 800 150 0 0 {name=l91 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 760 180 0 0 {name=l92 sig_type=std_logic lab=n2i}
C {devices/lab_pin.sym} 800 180 0 0 {name=l93 sig_type=std_logic lab=VDDH}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duq_lsup_1: 1.2 V to 3.3 V level shifter, pulsed DCVS with split output} -820 -830 0 0 0.4 0.4 {}
T {input inverters on VDD} -760 -740 0 0 0.3 0.3 {}
T {delay n1 to n1d} -340 -740 0 0 0.3 0.3 {}
T {DCVS: pull-ups, pulsed pull-ups, keepers, pull-downs} -40 -740 0 0 0.3 0.3 {}
T {delay n2 to n2d} 600 -740 0 0 0.3 0.3 {}
T {split output} 920 -740 0 0 0.3 0.3 {}
N -740 -460 -740 -400 {}
N -740 -400 -740 -340 {}
N -700 -430 -700 -400 {}
N -700 -400 -700 -370 {}
N -700 -680 -700 -460 {}
N -700 -340 -700 -200 {}
N -580 -460 -580 -400 {}
N -580 -400 -580 -340 {}
N -540 -430 -540 -400 {}
N -540 -400 -540 -370 {}
N -540 -680 -540 -460 {}
N -540 -340 -540 -200 {}
N -800 -400 -740 -400 {}
N -700 -400 -580 -400 {}
N -540 -400 -500 -400 {}
N 0 -680 0 -580 {}
N 0 -550 0 -490 {}
N 0 -430 0 -400 {}
N 0 -400 0 -340 {}
N 0 -340 0 -310 {}
N 0 -280 0 -200 {}
N -100 -460 0 -460 {}
N -100 -680 -100 -460 {}
N 480 -680 480 -580 {}
N 480 -550 480 -490 {}
N 480 -430 480 -360 {}
N 480 -360 480 -340 {}
N 480 -340 480 -310 {}
N 480 -280 480 -200 {}
N 480 -460 580 -460 {}
N 580 -680 580 -460 {}
N 40 -580 100 -580 {}
N 100 -580 100 -360 {}
N 340 -360 480 -360 {}
N 380 -580 440 -580 {}
N 380 -580 380 -400 {}
N 140 -400 380 -400 {}
N 140 -680 140 -580 {}
N 140 -550 140 -400 {}
N 340 -680 340 -580 {}
N 340 -550 340 -360 {}
N -140 -460 -140 -340 {}
N -180 -430 -180 -400 {}
N -180 -400 -180 -370 {}
N -180 -680 -180 -460 {}
N -180 -340 -180 -200 {}
N -280 -460 -280 -400 {}
N -280 -400 -280 -340 {}
N -320 -430 -320 -400 {}
N -320 -400 -320 -370 {}
N -320 -680 -320 -460 {}
N -320 -340 -320 -200 {}
N -140 -340 0 -340 {}
N -280 -400 -180 -400 {}
N -360 -400 -320 -400 {}
N 620 -460 620 -340 {}
N 660 -430 660 -400 {}
N 660 -400 660 -370 {}
N 660 -680 660 -460 {}
N 660 -340 660 -200 {}
N 760 -460 760 -400 {}
N 760 -400 760 -340 {}
N 800 -430 800 -400 {}
N 800 -400 800 -370 {}
N 800 -680 800 -460 {}
N 800 -340 800 -200 {}
N 480 -340 620 -340 {}
N 660 -400 760 -400 {}
N 800 -400 840 -400 {}
N 980 -680 980 -460 {}
N 980 -340 980 -200 {}
N 980 -430 980 -400 {}
N 980 -400 980 -370 {}
N 980 -400 1080 -400 {}
N -780 -680 -700 -680 {}
N -700 -680 -540 -680 {}
N -420 -680 -320 -680 {}
N -320 -680 -180 -680 {}
N -180 -680 -100 -680 {}
N -100 -680 0 -680 {}
N 0 -680 140 -680 {}
N 140 -680 340 -680 {}
N 340 -680 480 -680 {}
N 480 -680 580 -680 {}
N 580 -680 660 -680 {}
N 660 -680 800 -680 {}
N 800 -680 980 -680 {}
N -780 -200 -700 -200 {}
N -700 -200 -540 -200 {}
N -540 -200 -320 -200 {}
N -320 -200 -180 -200 {}
N -180 -200 0 -200 {}
N 0 -200 480 -200 {}
N 480 -200 660 -200 {}
N 660 -200 800 -200 {}
N 800 -200 980 -200 {}
N 0 -400 140 -400 {}
N 100 -360 340 -360 {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=A}
C {devices/opin.sym} 1080 -400 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -780 -680 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -420 -680 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} -780 -200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -340 0 0 {name=M1
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -460 0 0 {name=M2
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -340 0 0 {name=M3
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -460 0 0 {name=M4
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -280 0 0 {name=M5
l=0.6u
w=4.2u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -280 0 1 {name=M6
l=0.6u
w=4.2u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -580 0 1 {name=M7
l=0.5u
w=2.8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -460 0 1 {name=M8
l=0.5u
w=2.1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -580 0 0 {name=M9
l=0.5u
w=2.8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -460 0 0 {name=M10
l=0.5u
w=2.1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -580 0 0 {name=M11
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -580 0 1 {name=M12
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -340 0 1 {name=M13
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -460 0 1 {name=M14
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -340 0 1 {name=M15
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -460 0 1 {name=M16
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -340 0 0 {name=M17
l=0.6u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -460 0 0 {name=M18
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -340 0 0 {name=M19
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -460 0 0 {name=M20
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -340 0 0 {name=M21
l=0.6u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -460 0 0 {name=M22
l=0.5u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} -600 -400 0 0 {name=l1 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} -500 -400 0 1 {name=l2 sig_type=std_logic lab=abb}
C {devices/lab_wire.sym} 0 -515 0 0 {name=l3 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 40 -460 0 1 {name=l4 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} -40 -280 0 0 {name=l5 sig_type=std_logic lab=abb}
C {devices/lab_wire.sym} 480 -515 0 1 {name=l6 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 440 -460 0 0 {name=l7 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l8 sig_type=std_logic lab=ab}
C {devices/lab_wire.sym} 70 -400 0 0 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 460 -360 0 0 {name=l10 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} -200 -400 0 0 {name=l11 sig_type=std_logic lab=n1i}
C {devices/lab_pin.sym} -360 -400 0 0 {name=l12 sig_type=std_logic lab=n1d}
C {devices/lab_wire.sym} 740 -400 0 0 {name=l13 sig_type=std_logic lab=n2i}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l14 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 940 -460 0 0 {name=l15 sig_type=std_logic lab=n2i}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l16 sig_type=std_logic lab=n1}

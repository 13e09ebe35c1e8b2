v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duq_isolo_1: isolation cell, X = A & !ISO, two halves in parallel, one a row} -40 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -280 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -80 0 0 {name=p2 lab=ISO}
C {devices/opin.sym} 700 -200 0 0 {name=p3 lab=X}
C {devices/iopin.sym} 60 -400 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -40 0 0 {name=p5 lab=VSS}
N 60 -400 520 -400 {lab=VDD}
N 60 -40 520 -40 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=M2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -140 0 0 {name=M1
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 160 -330 160 -400 {}
N 160 -110 160 -40 {}
N 160 -300 180 -300 {}
N 180 -300 180 -400 {}
N 160 -140 180 -140 {}
N 180 -140 180 -40 {}
N 160 -270 160 -220 {lab=ab1}
N 160 -220 160 -170 {lab=ab1}
N 120 -300 120 -280 {}
N 120 -280 120 -140 {}
N 0 -280 120 -280 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -340 0 0 {name=M5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 0 {name=M6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -140 0 0 {name=M3
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -140 0 0 {name=M4
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -370 380 -400 {}
N 380 -310 380 -290 {lab=p1}
N 380 -340 400 -340 {}
N 380 -260 400 -260 {}
N 380 -140 400 -140 {}
N 400 -260 400 -340 {}
N 400 -340 400 -400 {}
N 400 -140 400 -40 {}
N 480 -140 500 -140 {}
N 500 -140 500 -40 {}
N 380 -110 380 -40 {}
N 480 -110 480 -40 {}
N 160 -220 300 -220 {lab=ab1}
N 300 -220 300 -340 {lab=ab1}
N 300 -340 340 -340 {lab=ab1}
N 300 -220 300 -140 {lab=ab1}
N 300 -140 340 -140 {lab=ab1}
N 0 -80 320 -80 {lab=ISO}
N 320 -80 420 -80 {lab=ISO}
N 420 -80 420 -140 {lab=ISO}
N 420 -140 440 -140 {lab=ISO}
N 320 -80 320 -260 {lab=ISO}
N 320 -260 340 -260 {lab=ISO}
N 380 -230 380 -200 {lab=X}
N 380 -200 380 -170 {lab=X}
N 380 -200 480 -200 {lab=X}
N 480 -200 480 -170 {lab=X}
N 480 -200 700 -200 {lab=X}
N 60 80 520 80 {lab=VDD}
N 60 440 520 440 {lab=VSS}
C {devices/lab_pin.sym} 60 80 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 440 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 180 0 0 {name=M8
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 340 0 0 {name=M7
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 160 150 160 80 {}
N 160 370 160 440 {}
N 160 180 180 180 {}
N 180 180 180 80 {}
N 160 340 180 340 {}
N 180 340 180 440 {}
N 160 210 160 260 {lab=ab2}
N 160 260 160 310 {lab=ab2}
N 120 180 120 200 {}
N 120 200 120 340 {}
N 40 200 120 200 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 140 0 0 {name=M11
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=M12
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 340 0 0 {name=M9
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=M10
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 110 380 80 {}
N 380 170 380 190 {lab=p2}
N 380 140 400 140 {}
N 380 220 400 220 {}
N 380 340 400 340 {}
N 400 220 400 140 {}
N 400 140 400 80 {}
N 400 340 400 440 {}
N 480 340 500 340 {}
N 500 340 500 440 {}
N 380 370 380 440 {}
N 480 370 480 440 {}
N 160 260 300 260 {lab=ab2}
N 300 260 300 140 {lab=ab2}
N 300 140 340 140 {lab=ab2}
N 300 260 300 340 {lab=ab2}
N 300 340 340 340 {lab=ab2}
N 40 400 320 400 {lab=ISO}
N 320 400 420 400 {lab=ISO}
N 420 400 420 340 {lab=ISO}
N 420 340 440 340 {lab=ISO}
N 320 400 320 220 {lab=ISO}
N 320 220 340 220 {lab=ISO}
N 380 250 380 280 {lab=X}
N 380 280 380 310 {lab=X}
N 380 280 480 280 {lab=X}
N 480 280 480 310 {lab=X}
N 480 280 580 280 {lab=X}
C {devices/lab_pin.sym} 40 200 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 40 400 0 0 {name=l4 sig_type=std_logic lab=ISO}
C {devices/lab_pin.sym} 580 280 2 0 {name=l5 sig_type=std_logic lab=X}
T {upper row} -40 40 0 0 0.3 0.3 {}
T {lower row} -40 -440 0 0 0.3 0.3 {}

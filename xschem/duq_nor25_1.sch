v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duq_nor25_1: Y = !(A | B), two halves in parallel, one a row, A next to VDD in the lower stack and B in the upper} -40 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -280 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -80 0 0 {name=p2 lab=B}
C {devices/opin.sym} 700 -200 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 60 -400 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -40 0 0 {name=p5 lab=VSS}
N 60 -400 520 -400 {lab=VDD}
N 60 -40 520 -40 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -340 0 0 {name=M3
l=0.13u
w=1.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 0 {name=M4
l=0.13u
w=1.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -140 0 0 {name=M1
l=0.13u
w=0.415u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -140 0 0 {name=M2
l=0.13u
w=0.415u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -370 380 -400 {}
N 380 -310 380 -290 {lab=net1}
N 380 -340 400 -340 {}
N 380 -260 400 -260 {}
N 400 -260 400 -340 {}
N 400 -340 400 -400 {}
N 380 -140 400 -140 {}
N 400 -140 400 -40 {}
N 480 -140 500 -140 {}
N 500 -140 500 -40 {}
N 380 -110 380 -40 {}
N 480 -110 480 -40 {}
N 380 -230 380 -200 {lab=Y}
N 380 -200 380 -170 {lab=Y}
N 380 -200 480 -200 {lab=Y}
N 480 -200 480 -170 {lab=Y}
N 480 -200 700 -200 {lab=Y}
N 0 -280 300 -280 {lab=A}
N 300 -280 300 -340 {lab=A}
N 300 -340 340 -340 {lab=A}
N 300 -280 300 -140 {lab=A}
N 300 -140 340 -140 {lab=A}
N 0 -80 320 -80 {lab=B}
N 320 -80 420 -80 {lab=B}
N 420 -80 420 -140 {lab=B}
N 420 -140 440 -140 {lab=B}
N 320 -80 320 -260 {lab=B}
N 320 -260 340 -260 {lab=B}
N 60 80 520 80 {lab=VDD}
N 60 440 520 440 {lab=VSS}
C {devices/lab_pin.sym} 60 80 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 440 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 140 0 0 {name=M7
l=0.13u
w=1.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=M8
l=0.13u
w=1.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 340 0 0 {name=M5
l=0.13u
w=0.415u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=M6
l=0.13u
w=0.415u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 110 380 80 {}
N 380 170 380 190 {lab=net2}
N 380 140 400 140 {}
N 380 220 400 220 {}
N 400 220 400 140 {}
N 400 140 400 80 {}
N 380 340 400 340 {}
N 400 340 400 440 {}
N 480 340 500 340 {}
N 500 340 500 440 {}
N 380 370 380 440 {}
N 480 370 480 440 {}
N 380 250 380 280 {lab=Y}
N 380 280 380 310 {lab=Y}
N 380 280 480 280 {lab=Y}
N 480 280 480 310 {lab=Y}
N 480 280 580 280 {lab=Y}
N 40 200 300 200 {lab=A}
N 300 200 300 220 {lab=A}
N 300 220 340 220 {lab=A}
N 300 200 300 340 {lab=A}
N 300 340 340 340 {lab=A}
N 40 400 320 400 {lab=B}
N 320 400 420 400 {lab=B}
N 420 400 420 340 {lab=B}
N 420 340 440 340 {lab=B}
N 320 400 320 140 {lab=B}
N 320 140 340 140 {lab=B}
C {devices/lab_pin.sym} 40 200 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 40 400 0 0 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 280 2 0 {name=l5 sig_type=std_logic lab=Y}
T {upper row} -40 40 0 0 0.3 0.3 {}
T {lower row} -40 -440 0 0 0.3 0.3 {}

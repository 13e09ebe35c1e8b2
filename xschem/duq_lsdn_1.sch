v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 -180 220 -180 {lab=VDD}
N 220 -180 440 -180 {lab=VDD}
N 220 -180 220 -150 {lab=VDD}
N 220 -150 220 -130 {lab=VDD}
N 220 -150 250 -150 {lab=VDD}
N 250 -150 250 -100 {lab=VDD}
N 220 -100 250 -100 {lab=VDD}
N 440 -180 440 -150 {lab=VDD}
N 440 -150 440 -130 {lab=VDD}
N 440 -150 470 -150 {lab=VDD}
N 470 -150 470 -100 {lab=VDD}
N 440 -100 470 -100 {lab=VDD}
N 140 180 220 180 {lab=VSS}
N 220 180 440 180 {lab=VSS}
N 220 180 220 150 {lab=VSS}
N 220 150 220 130 {lab=VSS}
N 220 150 250 150 {lab=VSS}
N 250 150 250 100 {lab=VSS}
N 220 100 250 100 {lab=VSS}
N 440 180 440 150 {lab=VSS}
N 440 150 440 130 {lab=VSS}
N 440 150 470 150 {lab=VSS}
N 470 150 470 100 {lab=VSS}
N 440 100 470 100 {lab=VSS}
N 60 0 160 0 {lab=A}
N 160 0 160 -100 {lab=A}
N 160 -100 180 -100 {lab=A}
N 160 0 160 100 {lab=A}
N 160 100 180 100 {lab=A}
N 220 -70 220 0 {lab=nb}
N 220 0 220 70 {lab=nb}
N 220 0 380 0 {lab=nb}
N 380 0 380 -100 {lab=nb}
N 380 -100 400 -100 {lab=nb}
N 380 0 380 100 {lab=nb}
N 380 100 400 100 {lab=nb}
N 440 -70 440 0 {lab=X}
N 440 0 440 70 {lab=X}
N 440 0 560 0 {lab=X}
T {duq_lsdn_1: 3.3 V to 1.2 V level shifter, thick inverter on VDD and thin output inverter} 40 -260 0 0 0.4 0.4 {}
T {thick input stage} 150 -230 0 0 0.3 0.3 {}
T {output stage} 380 -230 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 560 0 0 0 {name=p2 lab=X}
C {devices/iopin.sym} 140 -180 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 140 180 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M2
l=0.5u
w=12u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M1
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=M4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=M3
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}

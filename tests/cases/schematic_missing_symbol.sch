v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {sg13g2_pr/nokit_pmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=1u
ng=1
m=1
model=nokit_pmos
spiceprefix=X
}
N -80 0 -20 0 {}

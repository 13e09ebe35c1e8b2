v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Q0 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=Q90 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=Q180 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=Q270 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -50 12 0 0 0.2 0.2 {}
T {@name} -50 -45 0 0 0.2 0.2 {}
T {CLK} -55 -5 0 0 0.15 0.15 {}
T {Q0} 55 -35 0 1 0.15 0.15 {}
T {Q90} 55 -15 0 1 0.15 0.15 {}
T {Q180} 55 5 0 1 0.15 0.15 {}
T {Q270} 55 25 0 1 0.15 0.15 {}
T {VDD} -10 -45 0 0 0.15 0.15 {}
T {VSS} -8 35 0 0 0.15 0.15 {}

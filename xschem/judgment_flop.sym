v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=REF dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=FB dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=JUDGE dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -10 -40 -10 {}
T {REF} -36 -16 0 0 0.2 0.2 {}
L 4 -60 10 -40 10 {}
T {FB} -36 4 0 0 0.2 0.2 {}
L 4 40 -10 60 -10 {}
T {JUDGE} 36 -16 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
T {@symname} -40 35 0 0 0.2 0.2 {}
T {@name} -40 -45 0 0 0.2 0.2 {}

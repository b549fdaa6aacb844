v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -60 0 -40 0 {}
T {A} -36 -6 0 0 0.2 0.2 {}
L 4 40 0 60 0 {}
T {Y} 36 -6 0 1 0.2 0.2 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
T {@symname} -40 25 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}

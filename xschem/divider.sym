v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
T {IN} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {OUT} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=PHASE dir=out}
T {PHASE} 55 14 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -55 45 0 0 0.2 0.2 {}
T {@name} 5 -75 0 0 0.2 0.2 {}

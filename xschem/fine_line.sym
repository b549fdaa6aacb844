v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 40 40 40 {}
L 4 -40 -60 -40 40 {}
L 4 40 -60 40 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
L 4 -80 -40 -40 -40 {}
T {IN} -35 -45 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=F[31:0] dir=in}
L 4 -80 0 -40 0 {}
T {F[31:0]} -35 -5 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
L 4 40 -40 80 -40 {}
T {OUT} 35 -45 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
L 4 40 0 80 0 {}
T {VDD} 35 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 40 20 80 20 {}
T {VSS} 35 15 0 1 0.15 0.15 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
L 4 -80 -40 -60 -40 {}
T {IN} -55 -45 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=CLK0 dir=out}
L 4 60 -40 80 -40 {}
T {CLK0} 55 -45 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=DCLK0 dir=out}
L 4 60 -20 80 -20 {}
T {DCLK0} 55 -25 0 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} 5 -80 0 0 0.2 0.2 {}

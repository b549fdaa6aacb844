v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=SCLK dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=CLK0 dir=in}
B 5 67.5 -12.5 72.5 -7.5 {name=EARLY dir=out}
B 5 67.5 7.5 72.5 12.5 {name=LATE dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
L 4 -50 -30 50 -30 {}
L 4 -50 30 50 30 {}
L 4 -50 -30 -50 30 {}
L 4 50 -30 50 30 {}
L 4 -70 -10 -50 -10 {}
T {SCLK} -46 -16 0 0 0.2 0.2 {}
L 4 -70 10 -50 10 {}
T {CLK0} -46 4 0 0 0.2 0.2 {}
L 4 50 -10 70 -10 {}
T {EARLY} 46 -16 0 1 0.2 0.2 {}
L 4 50 10 70 10 {}
T {LATE} 46 4 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
T {@symname} -50 35 0 0 0.2 0.2 {}
T {@name} -50 -45 0 0 0.2 0.2 {}

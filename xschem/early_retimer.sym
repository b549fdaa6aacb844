v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=CLK dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=EN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
T {D} -36 -26 0 0 0.2 0.2 {}
L 4 -60 0 -40 0 {}
T {CLK} -36 -6 0 0 0.2 0.2 {}
L 4 -60 20 -40 20 {}
T {EN} -36 14 0 0 0.2 0.2 {}
L 4 40 -20 60 -20 {}
T {Q} 36 -26 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}

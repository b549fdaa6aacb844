v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 40 40 40 {}
L 4 -40 -20 -40 40 {}
L 4 40 -20 40 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=NODE dir=inout}
L 4 -80 0 -40 0 {}
T {NODE} -35 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
L 4 -80 20 -40 20 {}
T {EN} -35 15 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
L 4 40 0 80 0 {}
T {VDD} 35 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 40 20 80 20 {}
T {VSS} 35 15 0 1 0.15 0.15 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}

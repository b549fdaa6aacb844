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
L 4 -40 80 40 80 {}
L 4 -40 -60 -40 80 {}
L 4 40 -60 40 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=FWD_IN dir=in}
L 4 -80 -40 -40 -40 {}
T {FWD_IN} -35 -45 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=RET_IN dir=in}
L 4 40 0 80 0 {}
T {RET_IN} 35 -5 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
L 4 -80 0 -40 0 {}
T {EN} -35 -5 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=FWD_OUT dir=out}
L 4 40 -40 80 -40 {}
T {FWD_OUT} 35 -45 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RET_OUT dir=out}
L 4 -80 40 -40 40 {}
T {RET_OUT} -35 35 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
L 4 40 40 80 40 {}
T {VDD} 35 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 40 60 80 60 {}
T {VSS} 35 55 0 1 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}

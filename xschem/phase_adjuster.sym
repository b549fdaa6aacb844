v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=CKI dir=in}
L 4 -80 -80 -60 -80 {}
T {CKI} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=REF dir=in}
L 4 -80 -60 -60 -60 {}
T {REF} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=FB dir=in}
L 4 -80 -40 -60 -40 {}
T {FB} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SEL dir=in}
L 4 -80 -20 -60 -20 {}
T {SEL} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=JUDGE dir=out}
L 4 60 -80 80 -80 {}
T {JUDGE} 55 -85 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=CKM dir=out}
L 4 60 -60 80 -60 {}
T {CKM} 55 -65 0 1 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 120 0 100 {}
T {@symname} -55 105 0 0 0.2 0.2 {}
T {@name} 5 -120 0 0 0.2 0.2 {}

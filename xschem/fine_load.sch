v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_load.sch   switched capacitive load of the fine line} 40 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -800 0 1 {name=p1 lab=NODE}
C {devices/ipin.sym} 60 -760 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} 60 -720 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 60 -680 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l2 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l5 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l7 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {local complement of EN} 200 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -380 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -410 0 0 {name=l9 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 470 -350 0 0 {name=l10 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 430 -380 0 0 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 470 -380 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l13 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l14 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l15 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {transmission gate: minimum size, its own junctions set the code-0 load} 450 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=MC1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l19 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -500 0 0 {name=MC2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -530 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 970 -470 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 930 -500 0 0 {name=l23 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 970 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {gate capacitors to both rails: equal load on rising and falling edges} 800 -580 0 0 0.25 0.25 {}
T {minimum area: one load is one fine step} 800 -560 0 0 0.25 0.25 {}

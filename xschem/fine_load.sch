v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_load.sch   switched capacitive load of the fine line} 40 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -880 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 80 -840 0 1 {name=p4 lab=VSS}
C {devices/iopin.sym} 80 -560 0 1 {name=p1 lab=NODE}
C {devices/ipin.sym} 80 -380 0 0 {name=p2 lab=EN}
T {local complement of EN} 180 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -440 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -320 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -380 220 -380 {lab=EN}
N 240 -440 220 -440 {lab=EN}
N 220 -440 220 -380 {lab=EN}
N 220 -380 220 -320 {lab=EN}
N 220 -320 240 -320 {lab=EN}
N 280 -470 280 -500 {lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -440 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 280 -290 280 -260 {lab=VSS}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -320 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 280 -410 280 -380 {}
N 280 -380 280 -350 {}
T {transmission gate: minimum size, its own junctions set the code-0 load} 440 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -380 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 -380 460 -380 {}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 500 -380 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 80 -560 500 -560 {lab=NODE}
N 500 -560 500 -440 {lab=NODE}
N 500 -440 500 -410 {lab=NODE}
N 500 -440 740 -440 {lab=NODE}
N 740 -440 740 -410 {lab=NODE}
N 500 -350 500 -320 {}
N 500 -320 740 -320 {}
N 740 -350 740 -320 {}
T {gate capacitors to both rails: equal load on rising and falling edges} 640 -700 0 0 0.25 0.25 {}
T {minimum area: one load is one fine step} 640 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -500 0 0 {name=MC2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 -220 0 0 {name=MC1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 -320 880 -320 {}
N 920 -500 880 -500 {}
N 880 -500 880 -320 {}
N 880 -320 880 -220 {}
N 880 -220 920 -220 {}
N 960 -530 960 -500 {lab=VDD}
N 960 -500 960 -470 {lab=VDD}
N 960 -530 960 -560 {lab=VDD}
C {devices/lab_pin.sym} 960 -560 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 960 -250 960 -220 {lab=VSS}
N 960 -220 960 -190 {lab=VSS}
N 960 -190 960 -160 {lab=VSS}
C {devices/lab_pin.sym} 960 -160 0 1 {name=l9 sig_type=std_logic lab=VSS}

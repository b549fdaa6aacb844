v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {monitor_replica.sch   data path matched to the offset's gates} 40 -1160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -1060 0 0 {name=p1 lab=A}
C {devices/opin.sym} 40 -1030 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 40 -1000 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 40 -970 0 1 {name=p4 lab=VSS}
T {the offset's two inverters without R and C,} 200 -1060 0 0 0.25 0.25 {}
T {so their delays cancel in the trip} 200 -1040 0 0 0.25 0.25 {}
T {1.68/0.84 um output stage, as in the offset} 200 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -900 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -930 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 260 -870 0 1 {name=l3 lab=drive}
C {devices/lab_pin.sym} 260 -900 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -780 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -810 0 1 {name=l5 lab=drive}
C {devices/lab_pin.sym} 220 -780 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 260 -750 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 -780 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l10 lab=drive}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -780 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l14 lab=drive}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l16 lab=VSS}
T {estimated wire loads} 40 -630 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 -590 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 -570 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 -550 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 -450 0 0 {name=C_drive m=1 value=0.3f}
C {devices/lab_pin.sym} 80 -480 0 1 {name=l17 lab=drive}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l18 lab=VSS}

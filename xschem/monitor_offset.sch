v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {monitor_offset.sch   poly resistor and gate capacitance delay} 40 -640 0 0 0.4 0.4 {}
C {devices/ipin.sym} 80 -240 0 0 {name=p1 lab=A}
C {devices/opin.sym} 880 -240 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 60 -400 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 60 -20 0 1 {name=p4 lab=VSS}

T {wide driver: its on-resistance} 120 -470 0 0 0.25 0.25 {}
T {stays small beside R} 120 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l2 lab=VSS}

T {res_high_po 0.35 x 6 um sets the trip} 340 -550 0 0 0.25 0.25 {}
T {near 100 ps with the sense-amplifier} 340 -530 0 0 0.25 0.25 {}
T {flop. The RC product spreads far less} 340 -510 0 0 0.25 0.25 {}
T {over corners than a gate delay} 340 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 380 -240 3 1 {name=R1 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}

T {gate capacitor 1 x 1 um, about 9 fF.} 560 10 0 0 0.25 0.25 {}
T {Oxide thickness holds within 4% over} 560 30 0 0 0.25 0.25 {}
T {corners, a MIM this small moves 20%} 560 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -80 0 0 {name=M3 L=1.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 600 -110 0 1 {name=l4 lab=VSS}

T {receiving inverter, as in the replica.} 660 -490 0 0 0.25 0.25 {}
T {1.68/0.84 um cuts its threshold spread} 660 -470 0 0 0.25 0.25 {}
T {on the slow RC edge} 660 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -180 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l6 lab=VSS}

C {devices/capa.sym} 300 -170 0 0 {name=C_drive m=1 value=0.3f}
C {devices/capa.sym} 470 -170 0 0 {name=C_rc m=1 value=0.3f}
C {devices/lab_wire.sym} 290 -240 0 0 {name=l7 lab=drive}
C {devices/lab_wire.sym} 460 -240 0 0 {name=l8 lab=rc}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l9 lab=VSS}

T {estimated wire loads} 40 120 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 160 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 180 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 200 0 0 0.2 0.2 {}
N 180 -300 180 -180 {lab=A}
N 80 -240 180 -240 {lab=A}
N 220 -270 220 -210 {lab=drive}
N 220 -240 350 -240 {lab=drive}
N 300 -240 300 -200 {lab=drive}
N 220 -400 220 -330 {lab=VDD}
N 780 -400 780 -330 {lab=VDD}
N 60 -400 780 -400 {lab=VDD}
N 220 -150 220 -20 {lab=VSS}
N 780 -150 780 -20 {lab=VSS}
N 60 -20 780 -20 {lab=VSS}
N 300 -140 300 -20 {lab=VSS}
N 470 -140 470 -20 {lab=VSS}
N 600 -50 600 -20 {lab=VSS}
N 740 -300 740 -180 {lab=rc}
N 410 -240 740 -240 {lab=rc}
N 470 -240 470 -200 {lab=rc}
N 520 -240 520 -80 {lab=rc}
N 520 -80 560 -80 {lab=rc}
N 780 -270 780 -210 {lab=Y}
N 780 -240 880 -240 {lab=Y}

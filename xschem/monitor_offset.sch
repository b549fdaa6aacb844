v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {monitor_offset.sch   poly resistor and gate capacitance delay} 40 -1160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -1060 0 0 {name=p1 lab=A}
C {devices/opin.sym} 40 -1030 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 40 -1000 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 40 -970 0 1 {name=p4 lab=VSS}
T {wide driver: its on-resistance} 200 -1010 0 0 0.25 0.25 {}
T {stays small beside R} 200 -990 0 0 0.25 0.25 {}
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
T {res_high_po 0.35 x 6 um sets the trip} 520 -1060 0 0 0.25 0.25 {}
T {near 100 ps with the sense-amplifier} 520 -1040 0 0 0.25 0.25 {}
T {flop. The RC product spreads far less} 520 -1020 0 0 0.25 0.25 {}
T {over corners than a gate delay} 520 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 -880 0 0 {name=R1 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -910 0 1 {name=l9 lab=drive}
C {devices/lab_pin.sym} 600 -850 0 1 {name=l10 lab=rc}
C {devices/lab_pin.sym} 580 -880 0 0 {name=l11 lab=VSS}
T {gate capacitor 1 x 1 um, about 9 fF.} 520 -780 0 0 0.25 0.25 {}
T {Oxide thickness holds within 4% over} 520 -760 0 0 0.25 0.25 {}
T {corners, a MIM this small moves 20%} 520 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -640 0 0 {name=M3 L=1.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -670 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 560 -640 0 0 {name=l13 lab=rc}
C {devices/lab_pin.sym} 600 -610 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 600 -640 0 1 {name=l15 lab=VSS}
T {receiving inverter, as in the replica.} 960 -1010 0 0 0.25 0.25 {}
T {1.68/0.84 um cuts its threshold spread} 960 -990 0 0 0.25 0.25 {}
T {on the slow RC edge} 960 -970 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l17 lab=rc}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l18 lab=Y}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -780 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -810 0 1 {name=l20 lab=Y}
C {devices/lab_pin.sym} 980 -780 0 0 {name=l21 lab=rc}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l23 lab=VSS}
T {estimated wire loads} 40 -490 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 -450 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 -430 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 -310 0 0 {name=C_drive m=1 value=0.3f}
C {devices/lab_pin.sym} 80 -340 0 1 {name=l24 lab=drive}
C {devices/lab_pin.sym} 80 -280 0 1 {name=l25 lab=VSS}
C {devices/capa.sym} 200 -310 0 0 {name=C_rc m=1 value=0.3f}
C {devices/lab_pin.sym} 200 -340 0 1 {name=l26 lab=rc}
C {devices/lab_pin.sym} 200 -280 0 1 {name=l27 lab=VSS}

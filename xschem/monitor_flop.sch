v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {monitor_flop.sch   sense-amplifier flop of the window detector} 40 -1160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -1060 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -1030 0 0 {name=p2 lab=CK}
C {devices/opin.sym} 40 -1000 0 0 {name=p3 lab=QN}
C {devices/iopin.sym} 40 -970 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -940 0 1 {name=p5 lab=VSS}
T {D delayed by two gates more than CK} 200 -1100 0 0 0.25 0.25 {}
T {The sense amplifier takes its decision well after its clock edge at ss hot, and} 200 -1080 0 0 0.25 0.25 {}
T {a later D cancels that, so the trip stays near the passive offset at every corner.} 200 -1060 0 0 0.25 0.25 {}
T {1.68/0.84 um first stages give both ports the same load} 200 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -900 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -930 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 -900 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 100 -870 0 1 {name=l3 lab=d_first}
C {devices/lab_pin.sym} 100 -900 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 80 -780 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -810 0 1 {name=l5 lab=d_first}
C {devices/lab_pin.sym} 60 -780 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 100 -750 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 100 -780 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -900 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -930 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 140 -900 0 0 {name=l10 lab=d_first}
C {devices/lab_pin.sym} 180 -870 0 1 {name=l11 lab=d_second}
C {devices/lab_pin.sym} 180 -900 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -780 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -810 0 1 {name=l13 lab=d_second}
C {devices/lab_pin.sym} 140 -780 0 0 {name=l14 lab=d_first}
C {devices/lab_pin.sym} 180 -750 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 180 -780 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -900 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -930 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l18 lab=d_second}
C {devices/lab_pin.sym} 260 -870 0 1 {name=l19 lab=d_bar}
C {devices/lab_pin.sym} 260 -900 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -780 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -810 0 1 {name=l21 lab=d_bar}
C {devices/lab_pin.sym} 220 -780 0 0 {name=l22 lab=d_second}
C {devices/lab_pin.sym} 260 -750 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 260 -780 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M7 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l26 lab=d_bar}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l27 lab=d_true}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -780 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l29 lab=d_true}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l30 lab=d_bar}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l32 lab=VSS}
T {sense amplifier, reset while CK is low} 460 -1060 0 0 0.25 0.25 {}
T {Compares D with its inverse, so the decision sees two steep edges. The master} 460 -1040 0 0 0.25 0.25 {}
T {latch of a transmission-gate flop decides on a node that its closing gate leaves} 460 -1020 0 0 0.25 0.25 {}
T {almost still, which spread the trip by 35 ps over mismatch at ss hot.} 460 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -600 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -630 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 260 -570 0 1 {name=l35 lab=ck_bar}
C {devices/lab_pin.sym} 260 -600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -480 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -510 0 1 {name=l37 lab=ck_bar}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l38 lab=CK}
C {devices/lab_pin.sym} 260 -450 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 -480 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M11 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l42 lab=ck_bar}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l43 lab=clock}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l45 lab=clock}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l46 lab=ck_bar}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -440 0 0 {name=M13 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l50 lab=clock}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=l52 lab=VSS}
T {1.0/0.15 um input pair: 9 mV offset, one sigma} 560 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l53 lab=left}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l54 lab=d_true}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -560 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l57 lab=right}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l58 lab=d_bar}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1420 -560 0 1 {name=l60 lab=VSS}
T {cross-coupled pairs} 560 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l61 lab=high_n}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l62 lab=low_n}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l63 lab=left}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -700 0 0 {name=M17 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l65 lab=low_n}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l66 lab=high_n}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l67 lab=right}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -820 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 580 -820 0 0 {name=l70 lab=low_n}
C {devices/lab_pin.sym} 620 -790 0 1 {name=l71 lab=high_n}
C {devices/lab_pin.sym} 620 -820 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -820 0 0 {name=M19 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1380 -820 0 0 {name=l74 lab=high_n}
C {devices/lab_pin.sym} 1420 -790 0 1 {name=l75 lab=low_n}
C {devices/lab_pin.sym} 1420 -820 0 1 {name=l76 lab=VDD}
T {reset switches} 800 -940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -820 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -850 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 740 -820 0 0 {name=l78 lab=clock}
C {devices/lab_pin.sym} 780 -790 0 1 {name=l79 lab=high_n}
C {devices/lab_pin.sym} 780 -820 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -820 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -850 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 -820 0 0 {name=l82 lab=clock}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l83 lab=low_n}
C {devices/lab_pin.sym} 1260 -820 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -620 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -650 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 740 -620 0 0 {name=l86 lab=clock}
C {devices/lab_pin.sym} 780 -590 0 1 {name=l87 lab=left}
C {devices/lab_pin.sym} 780 -620 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -620 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -650 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1220 -620 0 0 {name=l90 lab=clock}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l91 lab=right}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l92 lab=VDD}
T {bridge and late latch pair} 1000 -1180 0 0 0.25 0.25 {}
T {A D edge inside the evaluation turns off the input that was leading, which left both} 1000 -1160 0 0 0.25 0.25 {}
T {sense nodes near mid-rail until the reset at ss hot. The 0.42/0.5 um bridge keeps a} 1000 -1140 0 0 0.25 0.25 {}
T {path through the other input, and the pair clocked two gates later finishes the} 1000 -1120 0 0 0.25 0.25 {}
T {decision whatever D does by then.} 1000 -1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l93 lab=right}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l95 lab=left}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -300 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -330 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l98 lab=clock}
C {devices/lab_pin.sym} 1180 -270 0 1 {name=l99 lab=clock_bar}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -180 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -210 0 1 {name=l101 lab=clock_bar}
C {devices/lab_pin.sym} 1140 -180 0 0 {name=l102 lab=clock}
C {devices/lab_pin.sym} 1180 -150 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1180 -180 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -300 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l106 lab=clock_bar}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l107 lab=clock_late}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -180 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -210 0 1 {name=l109 lab=clock_late}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=l110 lab=clock_bar}
C {devices/lab_pin.sym} 1340 -150 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1340 -180 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -300 0 0 {name=M29 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l113 lab=high_n}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l114 lab=low_n}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l115 lab=late_tail}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -420 0 0 {name=M30 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -450 0 1 {name=l117 lab=low_n}
C {devices/lab_pin.sym} 1460 -420 0 0 {name=l118 lab=high_n}
C {devices/lab_pin.sym} 1500 -390 0 1 {name=l119 lab=late_tail}
C {devices/lab_pin.sym} 1500 -420 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -180 0 0 {name=M31 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l121 lab=late_tail}
C {devices/lab_pin.sym} 1460 -180 0 0 {name=l122 lab=clock_late}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=l124 lab=VSS}
T {output inverters} 1600 -1100 0 0 0.25 0.25 {}
T {A latch hung on the sense nodes loads them by its own state and gave} 1600 -1080 0 0 0.25 0.25 {}
T {a hysteresis of one 16 ps sweep step at ss hot. Inverters reset with the sense nodes, so every} 1600 -1060 0 0 0.25 0.25 {}
T {decision starts from the same load.} 1600 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -900 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -930 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1620 -900 0 0 {name=l126 lab=high_n}
C {devices/lab_pin.sym} 1660 -870 0 1 {name=l127 lab=high}
C {devices/lab_pin.sym} 1660 -900 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -780 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -810 0 1 {name=l129 lab=high}
C {devices/lab_pin.sym} 1620 -780 0 0 {name=l130 lab=high_n}
C {devices/lab_pin.sym} 1660 -750 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1660 -780 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l134 lab=low_n}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l135 lab=low}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -780 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l137 lab=low}
C {devices/lab_pin.sym} 1780 -780 0 0 {name=l138 lab=low_n}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l140 lab=VSS}
T {NOR latch holds the decision} 1600 -640 0 0 0.25 0.25 {}
T {through the reset phase} 1600 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -500 0 0 {name=M36 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -530 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l142 lab=high}
C {devices/lab_pin.sym} 1660 -470 0 1 {name=l143 lab=qn_stack}
C {devices/lab_pin.sym} 1660 -500 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -400 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -430 0 1 {name=l145 lab=qn_stack}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l146 lab=held}
C {devices/lab_pin.sym} 1660 -370 0 1 {name=l147 lab=QN}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l149 lab=QN}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l150 lab=high}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l153 lab=QN}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l154 lab=held}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -250 0 0 {name=M40 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -280 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l158 lab=low}
C {devices/lab_pin.sym} 1660 -220 0 1 {name=l159 lab=held_stack}
C {devices/lab_pin.sym} 1660 -250 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -150 0 0 {name=M41 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -180 0 1 {name=l161 lab=held_stack}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l162 lab=QN}
C {devices/lab_pin.sym} 1660 -120 0 1 {name=l163 lab=held}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l165 lab=held}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l166 lab=low}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l169 lab=held}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l170 lab=QN}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l172 lab=VSS}
T {estimated wire loads} 40 -170 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 -130 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 -110 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 -90 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 10 0 0 {name=C_d_first m=1 value=0.3f}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l173 lab=d_first}
C {devices/lab_pin.sym} 80 40 0 1 {name=l174 lab=VSS}
C {devices/capa.sym} 200 10 0 0 {name=C_d_second m=1 value=0.3f}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l175 lab=d_second}
C {devices/lab_pin.sym} 200 40 0 1 {name=l176 lab=VSS}
C {devices/capa.sym} 320 10 0 0 {name=C_d_bar m=1 value=0.3f}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l177 lab=d_bar}
C {devices/lab_pin.sym} 320 40 0 1 {name=l178 lab=VSS}
C {devices/capa.sym} 440 10 0 0 {name=C_d_true m=1 value=0.3f}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l179 lab=d_true}
C {devices/lab_pin.sym} 440 40 0 1 {name=l180 lab=VSS}
C {devices/capa.sym} 560 10 0 0 {name=C_ck_bar m=1 value=0.3f}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l181 lab=ck_bar}
C {devices/lab_pin.sym} 560 40 0 1 {name=l182 lab=VSS}
C {devices/capa.sym} 680 10 0 0 {name=C_clock m=1 value=0.3f}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l183 lab=clock}
C {devices/lab_pin.sym} 680 40 0 1 {name=l184 lab=VSS}
C {devices/capa.sym} 800 10 0 0 {name=C_clock_bar m=1 value=0.3f}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l185 lab=clock_bar}
C {devices/lab_pin.sym} 800 40 0 1 {name=l186 lab=VSS}
C {devices/capa.sym} 920 10 0 0 {name=C_clock_late m=1 value=0.3f}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l187 lab=clock_late}
C {devices/lab_pin.sym} 920 40 0 1 {name=l188 lab=VSS}
C {devices/capa.sym} 1040 10 0 0 {name=C_high_n m=1 value=0.3f}
C {devices/lab_pin.sym} 1040 -20 0 1 {name=l189 lab=high_n}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l190 lab=VSS}
C {devices/capa.sym} 1160 10 0 0 {name=C_low_n m=1 value=0.3f}
C {devices/lab_pin.sym} 1160 -20 0 1 {name=l191 lab=low_n}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l192 lab=VSS}
C {devices/capa.sym} 1280 10 0 0 {name=C_high m=1 value=0.3f}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l193 lab=high}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l194 lab=VSS}
C {devices/capa.sym} 1400 10 0 0 {name=C_low m=1 value=0.3f}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l195 lab=low}
C {devices/lab_pin.sym} 1400 40 0 1 {name=l196 lab=VSS}
C {devices/capa.sym} 1520 10 0 0 {name=C_held m=1 value=0.3f}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=l197 lab=held}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l198 lab=VSS}

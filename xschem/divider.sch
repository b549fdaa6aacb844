v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch   TSPC divide-by-8, three ripple stages} 40 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -900 0 0 {name=p1 lab=IN}
N 40 -900 80 -900 {lab=IN}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l1 lab=IN}
C {devices/opin.sym} 260 -900 0 0 {name=p2 lab=OUT}
N 260 -900 220 -900 {lab=OUT}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l2 lab=OUT}
C {devices/iopin.sym} 400 -900 0 1 {name=p3 lab=VDD}
N 400 -900 360 -900 {lab=VDD}
C {devices/lab_pin.sym} 360 -900 0 1 {name=l3 lab=VDD}
C {devices/iopin.sym} 400 -860 0 1 {name=p4 lab=VSS}
N 400 -860 360 -860 {lab=VSS}
C {devices/lab_pin.sym} 360 -860 0 1 {name=l4 lab=VSS}
T {Each stage toggles on its clock rise with its own qb fed back as data.} 40 -820 0 0 0.25 0.25 {}
T {Every node is rewritten within one clock cycle, so the divider needs no reset.} 40 -800 0 0 0.25 0.25 {}
T {Stage 1, clocked by IN} 80 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 -600 80 -600 {lab=qb1}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l5 lab=qb1}
N 140 -630 140 -650 {lab=VDD}
C {devices/lab_pin.sym} 140 -650 0 1 {name=l6 lab=VDD}
N 140 -570 140 -550 {lab=a1}
C {devices/lab_pin.sym} 140 -550 0 1 {name=l7 lab=a1}
N 140 -600 160 -600 {lab=VDD}
C {devices/lab_pin.sym} 160 -600 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 -440 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 -440 80 -440 {lab=IN}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l9 lab=IN}
N 140 -470 140 -490 {lab=a1}
C {devices/lab_pin.sym} 140 -490 0 1 {name=l10 lab=a1}
N 140 -410 140 -390 {lab=n1}
C {devices/lab_pin.sym} 140 -390 0 1 {name=l11 lab=n1}
N 140 -440 160 -440 {lab=VDD}
C {devices/lab_pin.sym} 160 -440 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -280 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 100 -280 80 -280 {lab=qb1}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l13 lab=qb1}
N 140 -310 140 -330 {lab=n1}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l14 lab=n1}
N 140 -250 140 -230 {lab=VSS}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l15 lab=VSS}
N 140 -280 160 -280 {lab=VSS}
C {devices/lab_pin.sym} 160 -280 0 1 {name=l16 lab=VSS}
T {p-latch, n follows qb while the clock is low} 80 -200 0 0 0.25 0.25 {}
T {0.42 um NMOS keeps the load on qb light} 80 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -600 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 300 -600 280 -600 {lab=IN}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l17 lab=IN}
N 340 -630 340 -650 {lab=VDD}
C {devices/lab_pin.sym} 340 -650 0 1 {name=l18 lab=VDD}
N 340 -570 340 -550 {lab=m1}
C {devices/lab_pin.sym} 340 -550 0 1 {name=l19 lab=m1}
N 340 -600 360 -600 {lab=VDD}
C {devices/lab_pin.sym} 360 -600 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 -440 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 -440 280 -440 {lab=n1}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l21 lab=n1}
N 340 -470 340 -490 {lab=m1}
C {devices/lab_pin.sym} 340 -490 0 1 {name=l22 lab=m1}
N 340 -410 340 -390 {lab=b1}
C {devices/lab_pin.sym} 340 -390 0 1 {name=l23 lab=b1}
N 340 -440 360 -440 {lab=VSS}
C {devices/lab_pin.sym} 360 -440 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -280 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 -280 280 -280 {lab=IN}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l25 lab=IN}
N 340 -310 340 -330 {lab=b1}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l26 lab=b1}
N 340 -250 340 -230 {lab=VSS}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l27 lab=VSS}
N 340 -280 360 -280 {lab=VSS}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l28 lab=VSS}
T {precharged stage, m falls on the clock rise if n is high} 280 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -600 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 -600 480 -600 {lab=m1}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l29 lab=m1}
N 540 -630 540 -650 {lab=VDD}
C {devices/lab_pin.sym} 540 -650 0 1 {name=l30 lab=VDD}
N 540 -570 540 -550 {lab=qb1}
C {devices/lab_pin.sym} 540 -550 0 1 {name=l31 lab=qb1}
N 540 -600 560 -600 {lab=VDD}
C {devices/lab_pin.sym} 560 -600 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -440 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -440 480 -440 {lab=IN}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l33 lab=IN}
N 540 -470 540 -490 {lab=qb1}
C {devices/lab_pin.sym} 540 -490 0 1 {name=l34 lab=qb1}
N 540 -410 540 -390 {lab=c1}
C {devices/lab_pin.sym} 540 -390 0 1 {name=l35 lab=c1}
N 540 -440 560 -440 {lab=VSS}
C {devices/lab_pin.sym} 560 -440 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -280 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -280 480 -280 {lab=m1}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l37 lab=m1}
N 540 -310 540 -330 {lab=c1}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l38 lab=c1}
N 540 -250 540 -230 {lab=VSS}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l39 lab=VSS}
N 540 -280 560 -280 {lab=VSS}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l40 lab=VSS}
T {n-latch, qb follows not m while the clock is high} 480 -140 0 0 0.25 0.25 {}
T {0.84 um stacks: stage delay well inside an 800 MHz half period at ss} 480 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -600 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 700 -600 680 -600 {lab=qb1}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l41 lab=qb1}
N 740 -630 740 -650 {lab=VDD}
C {devices/lab_pin.sym} 740 -650 0 1 {name=l42 lab=VDD}
N 740 -570 740 -550 {lab=q1}
C {devices/lab_pin.sym} 740 -550 0 1 {name=l43 lab=q1}
N 740 -600 760 -600 {lab=VDD}
C {devices/lab_pin.sym} 760 -600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -440 0 0 {name=M11 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 -440 680 -440 {lab=qb1}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l45 lab=qb1}
N 740 -470 740 -490 {lab=q1}
C {devices/lab_pin.sym} 740 -490 0 1 {name=l46 lab=q1}
N 740 -410 740 -390 {lab=VSS}
C {devices/lab_pin.sym} 740 -390 0 1 {name=l47 lab=VSS}
N 740 -440 760 -440 {lab=VSS}
C {devices/lab_pin.sym} 760 -440 0 1 {name=l48 lab=VSS}
T {static inverter restores q1} 680 -360 0 0 0.25 0.25 {}
T {Stage 2, clocked by q1} 980 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -600 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1000 -600 980 -600 {lab=qb2}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l49 lab=qb2}
N 1040 -630 1040 -650 {lab=VDD}
C {devices/lab_pin.sym} 1040 -650 0 1 {name=l50 lab=VDD}
N 1040 -570 1040 -550 {lab=a2}
C {devices/lab_pin.sym} 1040 -550 0 1 {name=l51 lab=a2}
N 1040 -600 1060 -600 {lab=VDD}
C {devices/lab_pin.sym} 1060 -600 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -440 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1000 -440 980 -440 {lab=q1}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l53 lab=q1}
N 1040 -470 1040 -490 {lab=a2}
C {devices/lab_pin.sym} 1040 -490 0 1 {name=l54 lab=a2}
N 1040 -410 1040 -390 {lab=n2}
C {devices/lab_pin.sym} 1040 -390 0 1 {name=l55 lab=n2}
N 1040 -440 1060 -440 {lab=VDD}
C {devices/lab_pin.sym} 1060 -440 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -280 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -280 980 -280 {lab=qb2}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l57 lab=qb2}
N 1040 -310 1040 -330 {lab=n2}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l58 lab=n2}
N 1040 -250 1040 -230 {lab=VSS}
C {devices/lab_pin.sym} 1040 -230 0 1 {name=l59 lab=VSS}
N 1040 -280 1060 -280 {lab=VSS}
C {devices/lab_pin.sym} 1060 -280 0 1 {name=l60 lab=VSS}
T {p-latch, n follows qb while the clock is low} 980 -200 0 0 0.25 0.25 {}
T {0.42 um NMOS keeps the load on qb light} 980 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1200 -600 1180 -600 {lab=q1}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l61 lab=q1}
N 1240 -630 1240 -650 {lab=VDD}
C {devices/lab_pin.sym} 1240 -650 0 1 {name=l62 lab=VDD}
N 1240 -570 1240 -550 {lab=m2}
C {devices/lab_pin.sym} 1240 -550 0 1 {name=l63 lab=m2}
N 1240 -600 1260 -600 {lab=VDD}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -440 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 -440 1180 -440 {lab=n2}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l65 lab=n2}
N 1240 -470 1240 -490 {lab=m2}
C {devices/lab_pin.sym} 1240 -490 0 1 {name=l66 lab=m2}
N 1240 -410 1240 -390 {lab=b2}
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l67 lab=b2}
N 1240 -440 1260 -440 {lab=VSS}
C {devices/lab_pin.sym} 1260 -440 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -280 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 -280 1180 -280 {lab=q1}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l69 lab=q1}
N 1240 -310 1240 -330 {lab=b2}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l70 lab=b2}
N 1240 -250 1240 -230 {lab=VSS}
C {devices/lab_pin.sym} 1240 -230 0 1 {name=l71 lab=VSS}
N 1240 -280 1260 -280 {lab=VSS}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l72 lab=VSS}
T {precharged stage, m falls on the clock rise if n is high} 1180 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -600 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1400 -600 1380 -600 {lab=m2}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l73 lab=m2}
N 1440 -630 1440 -650 {lab=VDD}
C {devices/lab_pin.sym} 1440 -650 0 1 {name=l74 lab=VDD}
N 1440 -570 1440 -550 {lab=qb2}
C {devices/lab_pin.sym} 1440 -550 0 1 {name=l75 lab=qb2}
N 1440 -600 1460 -600 {lab=VDD}
C {devices/lab_pin.sym} 1460 -600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -440 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 -440 1380 -440 {lab=q1}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l77 lab=q1}
N 1440 -470 1440 -490 {lab=qb2}
C {devices/lab_pin.sym} 1440 -490 0 1 {name=l78 lab=qb2}
N 1440 -410 1440 -390 {lab=c2}
C {devices/lab_pin.sym} 1440 -390 0 1 {name=l79 lab=c2}
N 1440 -440 1460 -440 {lab=VSS}
C {devices/lab_pin.sym} 1460 -440 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -280 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 -280 1380 -280 {lab=m2}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l81 lab=m2}
N 1440 -310 1440 -330 {lab=c2}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l82 lab=c2}
N 1440 -250 1440 -230 {lab=VSS}
C {devices/lab_pin.sym} 1440 -230 0 1 {name=l83 lab=VSS}
N 1440 -280 1460 -280 {lab=VSS}
C {devices/lab_pin.sym} 1460 -280 0 1 {name=l84 lab=VSS}
T {n-latch, qb follows not m while the clock is high} 1380 -140 0 0 0.25 0.25 {}
T {0.84 um stacks: stage delay well inside an 800 MHz half period at ss} 1380 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -600 0 0 {name=M21 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1600 -600 1580 -600 {lab=qb2}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l85 lab=qb2}
N 1640 -630 1640 -650 {lab=VDD}
C {devices/lab_pin.sym} 1640 -650 0 1 {name=l86 lab=VDD}
N 1640 -570 1640 -550 {lab=q2}
C {devices/lab_pin.sym} 1640 -550 0 1 {name=l87 lab=q2}
N 1640 -600 1660 -600 {lab=VDD}
C {devices/lab_pin.sym} 1660 -600 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -440 0 0 {name=M22 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 -440 1580 -440 {lab=qb2}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l89 lab=qb2}
N 1640 -470 1640 -490 {lab=q2}
C {devices/lab_pin.sym} 1640 -490 0 1 {name=l90 lab=q2}
N 1640 -410 1640 -390 {lab=VSS}
C {devices/lab_pin.sym} 1640 -390 0 1 {name=l91 lab=VSS}
N 1640 -440 1660 -440 {lab=VSS}
C {devices/lab_pin.sym} 1660 -440 0 1 {name=l92 lab=VSS}
T {static inverter restores q2} 1580 -360 0 0 0.25 0.25 {}
T {Stage 3, clocked by q2} 1880 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -600 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1900 -600 1880 -600 {lab=qb3}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l93 lab=qb3}
N 1940 -630 1940 -650 {lab=VDD}
C {devices/lab_pin.sym} 1940 -650 0 1 {name=l94 lab=VDD}
N 1940 -570 1940 -550 {lab=a3}
C {devices/lab_pin.sym} 1940 -550 0 1 {name=l95 lab=a3}
N 1940 -600 1960 -600 {lab=VDD}
C {devices/lab_pin.sym} 1960 -600 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -440 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1900 -440 1880 -440 {lab=q2}
C {devices/lab_pin.sym} 1880 -440 0 0 {name=l97 lab=q2}
N 1940 -470 1940 -490 {lab=a3}
C {devices/lab_pin.sym} 1940 -490 0 1 {name=l98 lab=a3}
N 1940 -410 1940 -390 {lab=n3}
C {devices/lab_pin.sym} 1940 -390 0 1 {name=l99 lab=n3}
N 1940 -440 1960 -440 {lab=VDD}
C {devices/lab_pin.sym} 1960 -440 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -280 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1900 -280 1880 -280 {lab=qb3}
C {devices/lab_pin.sym} 1880 -280 0 0 {name=l101 lab=qb3}
N 1940 -310 1940 -330 {lab=n3}
C {devices/lab_pin.sym} 1940 -330 0 1 {name=l102 lab=n3}
N 1940 -250 1940 -230 {lab=VSS}
C {devices/lab_pin.sym} 1940 -230 0 1 {name=l103 lab=VSS}
N 1940 -280 1960 -280 {lab=VSS}
C {devices/lab_pin.sym} 1960 -280 0 1 {name=l104 lab=VSS}
T {p-latch, n follows qb while the clock is low} 1880 -200 0 0 0.25 0.25 {}
T {0.42 um NMOS keeps the load on qb light} 1880 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -600 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2100 -600 2080 -600 {lab=q2}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l105 lab=q2}
N 2140 -630 2140 -650 {lab=VDD}
C {devices/lab_pin.sym} 2140 -650 0 1 {name=l106 lab=VDD}
N 2140 -570 2140 -550 {lab=m3}
C {devices/lab_pin.sym} 2140 -550 0 1 {name=l107 lab=m3}
N 2140 -600 2160 -600 {lab=VDD}
C {devices/lab_pin.sym} 2160 -600 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -440 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2100 -440 2080 -440 {lab=n3}
C {devices/lab_pin.sym} 2080 -440 0 0 {name=l109 lab=n3}
N 2140 -470 2140 -490 {lab=m3}
C {devices/lab_pin.sym} 2140 -490 0 1 {name=l110 lab=m3}
N 2140 -410 2140 -390 {lab=b3}
C {devices/lab_pin.sym} 2140 -390 0 1 {name=l111 lab=b3}
N 2140 -440 2160 -440 {lab=VSS}
C {devices/lab_pin.sym} 2160 -440 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -280 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2100 -280 2080 -280 {lab=q2}
C {devices/lab_pin.sym} 2080 -280 0 0 {name=l113 lab=q2}
N 2140 -310 2140 -330 {lab=b3}
C {devices/lab_pin.sym} 2140 -330 0 1 {name=l114 lab=b3}
N 2140 -250 2140 -230 {lab=VSS}
C {devices/lab_pin.sym} 2140 -230 0 1 {name=l115 lab=VSS}
N 2140 -280 2160 -280 {lab=VSS}
C {devices/lab_pin.sym} 2160 -280 0 1 {name=l116 lab=VSS}
T {precharged stage, m falls on the clock rise if n is high} 2080 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -600 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2300 -600 2280 -600 {lab=m3}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l117 lab=m3}
N 2340 -630 2340 -650 {lab=VDD}
C {devices/lab_pin.sym} 2340 -650 0 1 {name=l118 lab=VDD}
N 2340 -570 2340 -550 {lab=qb3}
C {devices/lab_pin.sym} 2340 -550 0 1 {name=l119 lab=qb3}
N 2340 -600 2360 -600 {lab=VDD}
C {devices/lab_pin.sym} 2360 -600 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -440 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2300 -440 2280 -440 {lab=q2}
C {devices/lab_pin.sym} 2280 -440 0 0 {name=l121 lab=q2}
N 2340 -470 2340 -490 {lab=qb3}
C {devices/lab_pin.sym} 2340 -490 0 1 {name=l122 lab=qb3}
N 2340 -410 2340 -390 {lab=c3}
C {devices/lab_pin.sym} 2340 -390 0 1 {name=l123 lab=c3}
N 2340 -440 2360 -440 {lab=VSS}
C {devices/lab_pin.sym} 2360 -440 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -280 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2300 -280 2280 -280 {lab=m3}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=l125 lab=m3}
N 2340 -310 2340 -330 {lab=c3}
C {devices/lab_pin.sym} 2340 -330 0 1 {name=l126 lab=c3}
N 2340 -250 2340 -230 {lab=VSS}
C {devices/lab_pin.sym} 2340 -230 0 1 {name=l127 lab=VSS}
N 2340 -280 2360 -280 {lab=VSS}
C {devices/lab_pin.sym} 2360 -280 0 1 {name=l128 lab=VSS}
T {n-latch, qb follows not m while the clock is high} 2280 -140 0 0 0.25 0.25 {}
T {0.84 um stacks: stage delay well inside an 800 MHz half period at ss} 2280 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -600 0 0 {name=M32 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2500 -600 2480 -600 {lab=qb3}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l129 lab=qb3}
N 2540 -630 2540 -650 {lab=VDD}
C {devices/lab_pin.sym} 2540 -650 0 1 {name=l130 lab=VDD}
N 2540 -570 2540 -550 {lab=OUT}
C {devices/lab_pin.sym} 2540 -550 0 1 {name=l131 lab=OUT}
N 2540 -600 2560 -600 {lab=VDD}
C {devices/lab_pin.sym} 2560 -600 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -440 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2500 -440 2480 -440 {lab=qb3}
C {devices/lab_pin.sym} 2480 -440 0 0 {name=l133 lab=qb3}
N 2540 -470 2540 -490 {lab=OUT}
C {devices/lab_pin.sym} 2540 -490 0 1 {name=l134 lab=OUT}
N 2540 -410 2540 -390 {lab=VSS}
C {devices/lab_pin.sym} 2540 -390 0 1 {name=l135 lab=VSS}
N 2540 -440 2560 -440 {lab=VSS}
C {devices/lab_pin.sym} 2560 -440 0 1 {name=l136 lab=VSS}
T {static inverter restores OUT} 2480 -360 0 0 0.25 0.25 {}
T {1.26/0.64 um q1 and q2 inverters drive four clock gates of the next stage} 1040 -80 0 0 0.25 0.25 {}
T {1.68/0.84 um OUT inverter gives a full swing into the logic clock buffer} 1940 -80 0 0 0.25 0.25 {}
T {estimated wire loads} 40 40 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 80 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 100 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 120 0 0 0.2 0.2 {}
T {q1 and q2 run 10 um to the clock gates of the next stage.} 40 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 240 0 0 {name=C_qb1 m=1 value=0.3f}
C {devices/lab_pin.sym} 80 210 0 1 {name=l137 lab=qb1}
C {devices/lab_pin.sym} 80 270 0 1 {name=l138 lab=VSS}
C {devices/capa.sym} 200 240 0 0 {name=C_n1 m=1 value=0.3f}
C {devices/lab_pin.sym} 200 210 0 1 {name=l139 lab=n1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 320 240 0 0 {name=C_m1 m=1 value=0.3f}
C {devices/lab_pin.sym} 320 210 0 1 {name=l141 lab=m1}
C {devices/lab_pin.sym} 320 270 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 440 240 0 0 {name=C_qb2 m=1 value=0.3f}
C {devices/lab_pin.sym} 440 210 0 1 {name=l143 lab=qb2}
C {devices/lab_pin.sym} 440 270 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 560 240 0 0 {name=C_n2 m=1 value=0.3f}
C {devices/lab_pin.sym} 560 210 0 1 {name=l145 lab=n2}
C {devices/lab_pin.sym} 560 270 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 680 240 0 0 {name=C_m2 m=1 value=0.3f}
C {devices/lab_pin.sym} 680 210 0 1 {name=l147 lab=m2}
C {devices/lab_pin.sym} 680 270 0 1 {name=l148 lab=VSS}
C {devices/capa.sym} 800 240 0 0 {name=C_qb3 m=1 value=0.3f}
C {devices/lab_pin.sym} 800 210 0 1 {name=l149 lab=qb3}
C {devices/lab_pin.sym} 800 270 0 1 {name=l150 lab=VSS}
C {devices/capa.sym} 920 240 0 0 {name=C_n3 m=1 value=0.3f}
C {devices/lab_pin.sym} 920 210 0 1 {name=l151 lab=n3}
C {devices/lab_pin.sym} 920 270 0 1 {name=l152 lab=VSS}
C {devices/capa.sym} 1040 240 0 0 {name=C_m3 m=1 value=0.3f}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l153 lab=m3}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l154 lab=VSS}
C {devices/capa.sym} 1160 240 0 0 {name=C_q1 m=1 value=1f}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l155 lab=q1}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l156 lab=VSS}
C {devices/capa.sym} 1280 240 0 0 {name=C_q2 m=1 value=1f}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l157 lab=q2}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l158 lab=VSS}

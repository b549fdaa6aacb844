v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_detector.sch   mutex phase detector with resolving flop} 40 -1120 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -1040 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} 60 -1010 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} 160 -1040 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 160 -1010 0 1 {name=p4 lab=VSS}
T {mutex, two cross-coupled NAND gates} 240 -1060 0 0 0.25 0.25 {}
T {The input that rises first pulls its node low and locks the other out until it falls.} 240 -1040 0 0 0.25 0.25 {}
T {The gates are static, so every REF rise finds the mutex armed whatever the duty and phase.} 240 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M7 L=0.6 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -700 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -760 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -660 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -520 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -420 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -700 240 -700 {lab=VDD}
N 240 -700 240 -730 {lab=VDD}
N 240 -730 220 -730 {lab=VDD}
N 220 -730 220 -750 {lab=VDD}
C {devices/lab_pin.sym} 220 -750 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 340 -700 360 -700 {lab=VDD}
N 360 -700 360 -730 {lab=VDD}
N 360 -730 340 -730 {lab=VDD}
N 340 -730 340 -750 {lab=VDD}
C {devices/lab_pin.sym} 340 -750 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 460 -760 480 -760 {lab=VDD}
N 480 -760 480 -790 {lab=VDD}
N 480 -790 460 -790 {lab=VDD}
N 460 -790 460 -810 {lab=VDD}
C {devices/lab_pin.sym} 460 -810 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 460 -660 480 -660 {lab=VDD}
C {devices/lab_pin.sym} 480 -660 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 340 -520 360 -520 {lab=VSS}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 340 -420 360 -420 {lab=VSS}
N 360 -420 360 -390 {lab=VSS}
N 360 -390 340 -390 {lab=VSS}
N 340 -390 340 -370 {lab=VSS}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l7 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 420 -760 0 0 {name=l8 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 420 -660 0 0 {name=l9 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 300 -520 0 0 {name=l10 sig_type=std_logic lab=REF}
N 460 -730 460 -690 {lab=px}
N 340 -490 340 -450 {lab=sx}
N 220 -670 220 -600 {lab=x}
N 340 -670 340 -600 {lab=x}
N 460 -630 460 -600 {lab=x}
N 340 -550 340 -600 {lab=x}
N 220 -600 340 -600 {lab=x}
N 340 -600 460 -600 {lab=x}
N 460 -600 480 -600 {lab=x}
C {devices/capa.sym} 480 -570 0 0 {name=C_x m=1 value=0.3f}
C {devices/lab_pin.sym} 480 -540 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 480 -600 520 -600 {lab=x}
C {devices/lab_wire.sym} 520 -600 0 0 {name=l12 sig_type=std_logic lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 760 -700 0 0 {name=M8 L=0.6 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -700 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -760 0 0 {name=M15 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -660 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -520 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -420 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -700 800 -700 {lab=VDD}
N 800 -700 800 -730 {lab=VDD}
N 800 -730 780 -730 {lab=VDD}
N 780 -730 780 -750 {lab=VDD}
C {devices/lab_pin.sym} 780 -750 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 900 -700 920 -700 {lab=VDD}
N 920 -700 920 -730 {lab=VDD}
N 920 -730 900 -730 {lab=VDD}
N 900 -730 900 -750 {lab=VDD}
C {devices/lab_pin.sym} 900 -750 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 1020 -760 1040 -760 {lab=VDD}
N 1040 -760 1040 -790 {lab=VDD}
N 1040 -790 1020 -790 {lab=VDD}
N 1020 -790 1020 -810 {lab=VDD}
C {devices/lab_pin.sym} 1020 -810 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 1020 -660 1040 -660 {lab=VDD}
C {devices/lab_pin.sym} 1040 -660 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 900 -520 920 -520 {lab=VSS}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 900 -420 920 -420 {lab=VSS}
N 920 -420 920 -390 {lab=VSS}
N 920 -390 900 -390 {lab=VSS}
N 900 -390 900 -370 {lab=VSS}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -700 0 0 {name=l19 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l20 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 980 -660 0 0 {name=l21 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 860 -520 0 0 {name=l22 sig_type=std_logic lab=FB}
N 1020 -730 1020 -690 {lab=py}
N 900 -490 900 -450 {lab=sy}
N 780 -670 780 -600 {lab=y}
N 900 -670 900 -600 {lab=y}
N 1020 -630 1020 -600 {lab=y}
N 900 -550 900 -600 {lab=y}
N 780 -600 900 -600 {lab=y}
N 900 -600 1020 -600 {lab=y}
N 1020 -600 1040 -600 {lab=y}
C {devices/capa.sym} 1040 -570 0 0 {name=C_y m=1 value=0.3f}
C {devices/lab_pin.sym} 1040 -540 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1040 -600 1080 -600 {lab=y}
C {devices/lab_wire.sym} 1080 -600 0 0 {name=l24 sig_type=std_logic lab=y}
N 520 -600 560 -600 {lab=x}
N 560 -600 560 -840 {lab=x}
N 560 -840 840 -840 {lab=x}
N 840 -840 840 -700 {lab=x}
N 840 -700 860 -700 {lab=x}
N 560 -600 560 -420 {lab=x}
N 560 -420 860 -420 {lab=x}
N 1080 -600 1080 -340 {lab=y}
N 1080 -600 1080 -880 {lab=y}
N 1080 -880 280 -880 {lab=y}
N 280 -880 280 -700 {lab=y}
N 280 -700 300 -700 {lab=y}
N 1080 -340 280 -340 {lab=y}
N 280 -340 280 -420 {lab=y}
N 280 -420 300 -420 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 580 -260 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -140 0 0 {name=M10 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 -260 620 -260 {lab=VDD}
N 620 -260 620 -290 {lab=VDD}
N 620 -290 600 -290 {lab=VDD}
N 600 -290 600 -310 {lab=VDD}
C {devices/lab_pin.sym} 600 -310 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 600 -140 620 -140 {lab=VSS}
N 620 -140 620 -110 {lab=VSS}
N 620 -110 600 -110 {lab=VSS}
N 600 -110 600 -90 {lab=VSS}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 560 -420 560 -260 {lab=x}
N 560 -260 560 -140 {lab=x}
N 600 -230 600 -200 {lab=xb}
N 600 -200 600 -170 {lab=xb}
N 600 -200 660 -200 {lab=xb}
C {devices/capa.sym} 660 -170 0 0 {name=C_xb m=1 value=0.3f}
C {devices/lab_pin.sym} 660 -140 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 660 -200 0 0 {name=l28 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=M12 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -260 1140 -260 {lab=VDD}
N 1140 -260 1140 -290 {lab=VDD}
N 1140 -290 1120 -290 {lab=VDD}
N 1120 -290 1120 -310 {lab=VDD}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 1120 -140 1140 -140 {lab=VSS}
N 1140 -140 1140 -110 {lab=VSS}
N 1140 -110 1120 -110 {lab=VSS}
N 1120 -110 1120 -90 {lab=VSS}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1080 -340 1080 -260 {lab=y}
N 1080 -260 1080 -140 {lab=y}
N 1120 -230 1120 -200 {lab=yb}
N 1120 -200 1120 -170 {lab=yb}
N 1120 -200 1180 -200 {lab=yb}
C {devices/capa.sym} 1180 -170 0 0 {name=C_yb m=1 value=0.3f}
C {devices/lab_pin.sym} 1180 -140 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 -200 0 0 {name=l32 sig_type=std_logic lab=yb}
C {detector_flop.sym} 1420 -560 0 0 {name=xref}
C {detector_flop.sym} 1420 -260 0 0 {name=xfb}
C {devices/lab_pin.sym} 1360 -550 0 0 {name=l33 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1420 -610 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -510 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -250 0 0 {name=l36 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1420 -310 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 1180 -200 1240 -200 {lab=yb}
N 1240 -200 1240 -570 {lab=yb}
N 1240 -570 1360 -570 {lab=yb}
N 660 -200 740 -200 {lab=xb}
N 740 -200 740 -40 {lab=xb}
N 740 -40 1300 -40 {lab=xb}
N 1300 -40 1300 -270 {lab=xb}
N 1300 -270 1360 -270 {lab=xb}
N 1480 -570 1560 -570 {lab=EARLY}
C {devices/opin.sym} 1560 -570 0 0 {name=p5 lab=EARLY}
N 1480 -270 1540 -270 {lab=late}
C {devices/capa.sym} 1540 -240 0 0 {name=C_late m=1 value=0.3f}
C {devices/lab_pin.sym} 1540 -210 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1540 -270 0 0 {name=l40 sig_type=std_logic lab=late}
T {Weak 0.84/0.6 um input pull-ups slow the hand-over of the grant when} 160 -980 0 0 0.25 0.25 {}
T {the holder falls, so yb stays valid until the resolving flop has closed.} 160 -960 0 0 0.25 0.25 {}
T {1.26 um stacks recharge x and y while both inputs are low,} 760 -980 0 0 0.25 0.25 {}
T {so the last winner gets no head start in the next race.} 760 -960 0 0 0.25 0.25 {}
T {1.68 um inputs on top, so sx and sy share} 40 -300 0 0 0.25 0.25 {}
T {charge at once. 1.68 um cross-coupled pairs} 40 -280 0 0 0.25 0.25 {}
T {regenerate a near tie. These, the NMOS inputs} 40 -260 0 0 0.25 0.25 {}
T {and the pull-ups are twice their first widths,} 40 -240 0 0 0.25 0.25 {}
T {which cut the mutex share of the mismatch} 40 -220 0 0 0.25 0.25 {}
T {offset from 3.2 to 1.3 ps rms (30 copies at ss).} 40 -200 0 0 0.25 0.25 {}
T {Filter inverters keep a near tie off the} 780 -180 0 0 0.25 0.25 {}
T {flops. 0.64 um NMOS sets a low threshold,} 780 -160 0 0 0.25 0.25 {}
T {so xb and yb rise only once x or y is} 780 -140 0 0 0.25 0.25 {}
T {well below mid-rail.} 780 -120 0 0 0.25 0.25 {}
T {Resolving flop samples yb five gate delays after REF} 1200 -900 0 0 0.25 0.25 {}
T {rises, while the grant still shows which input rose first.} 1200 -880 0 0 0.25 0.25 {}
T {FB leading by more than its own high phase has fallen} 1200 -860 0 0 0.25 0.25 {}
T {by then and reads as late.} 1200 -840 0 0 0.25 0.25 {}
T {Twin flop on FB and xb matches the loads} 1330 -160 0 0 0.25 0.25 {}
T {on FB, xb and yb. Its output is unused.} 1330 -140 0 0 0.25 0.25 {}
T {estimated wire loads} 40 40 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF).} 40 80 0 0 0.2 0.2 {}
T {Ports are loaded on the sheet above. Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 100 0 0 0.2 0.2 {}

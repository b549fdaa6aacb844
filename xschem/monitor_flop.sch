v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {monitor_flop.sch   edge-triggered sampler of the window detector} 40 -1160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -1060 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -1030 0 0 {name=p2 lab=CK}
C {devices/opin.sym} 40 -1000 0 0 {name=p3 lab=QN}
C {devices/iopin.sym} 40 -970 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -940 0 1 {name=p5 lab=VSS}
T {clock phases, their delay} 200 -1010 0 0 0.25 0.25 {}
T {sets the sampling aperture} 200 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -900 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -930 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 260 -870 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 260 -900 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -780 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -810 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 220 -780 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 260 -750 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 -780 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l11 lab=ckd}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -780 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l13 lab=ckd}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l16 lab=VSS}
T {master gate and inverter,} 560 -1060 0 0 0.25 0.25 {}
T {minimum size: sharp aperture} 560 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l17 lab=D}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l19 lab=a}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -780 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -810 0 1 {name=l21 lab=D}
C {devices/lab_pin.sym} 580 -780 0 0 {name=l22 lab=ckd}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l23 lab=a}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -900 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -930 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 780 -870 0 1 {name=l27 lab=b}
C {devices/lab_pin.sym} 780 -900 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -780 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -810 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 740 -780 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 780 -750 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 780 -780 0 1 {name=l32 lab=VSS}
T {feedback at half strength,} 880 -1010 0 0 0.25 0.25 {}
T {gated off while the master is open} 880 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -900 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -930 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 900 -900 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 940 -870 0 1 {name=l35 lab=fm}
C {devices/lab_pin.sym} 940 -900 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 -780 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -810 0 1 {name=l37 lab=fm}
C {devices/lab_pin.sym} 900 -780 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 940 -750 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 940 -780 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -900 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -930 0 1 {name=l41 lab=fm}
C {devices/lab_pin.sym} 1060 -900 0 0 {name=l42 lab=ckd}
C {devices/lab_pin.sym} 1100 -870 0 1 {name=l43 lab=a}
C {devices/lab_pin.sym} 1100 -900 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -780 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -810 0 1 {name=l45 lab=fm}
C {devices/lab_pin.sym} 1060 -780 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 1100 -750 0 1 {name=l47 lab=a}
C {devices/lab_pin.sym} 1100 -780 0 1 {name=l48 lab=VDD}
T {isolating buffer: charge held in the} 200 -620 0 0 0.25 0.25 {}
T {slave must not push an undecided} 200 -600 0 0 0.25 0.25 {}
T {master, or the trip would follow} 200 -580 0 0 0.25 0.25 {}
T {the previous result} 200 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -440 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -470 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 260 -410 0 1 {name=l51 lab=bb}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -320 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -350 0 1 {name=l53 lab=bb}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 260 -290 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 260 -320 0 1 {name=l56 lab=VSS}
T {slave with clocked feedback} 600 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -440 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l57 lab=bb}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l58 lab=ckd}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l59 lab=c}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l61 lab=bb}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l63 lab=c}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -440 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -470 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l66 lab=c}
C {devices/lab_pin.sym} 780 -410 0 1 {name=l67 lab=q}
C {devices/lab_pin.sym} 780 -440 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -320 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -350 0 1 {name=l69 lab=q}
C {devices/lab_pin.sym} 740 -320 0 0 {name=l70 lab=c}
C {devices/lab_pin.sym} 780 -290 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 780 -320 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -440 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -470 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 900 -440 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 940 -410 0 1 {name=l75 lab=fs}
C {devices/lab_pin.sym} 940 -440 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 -320 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -350 0 1 {name=l77 lab=fs}
C {devices/lab_pin.sym} 900 -320 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 940 -290 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 940 -320 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -440 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=l81 lab=fs}
C {devices/lab_pin.sym} 1060 -440 0 0 {name=l82 lab=ckb}
C {devices/lab_pin.sym} 1100 -410 0 1 {name=l83 lab=c}
C {devices/lab_pin.sym} 1100 -440 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -320 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l85 lab=fs}
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l86 lab=ckd}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l87 lab=c}
C {devices/lab_pin.sym} 1100 -320 0 1 {name=l88 lab=VDD}
T {QN high when D} 1240 -600 0 0 0.25 0.25 {}
T {was low at the edge} 1240 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -440 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -470 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1260 -440 0 0 {name=l90 lab=c}
C {devices/lab_pin.sym} 1300 -410 0 1 {name=l91 lab=QN}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -320 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -350 0 1 {name=l93 lab=QN}
C {devices/lab_pin.sym} 1260 -320 0 0 {name=l94 lab=c}
C {devices/lab_pin.sym} 1300 -290 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l96 lab=VSS}
T {estimated wire loads} 40 -170 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 -130 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 -110 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 -90 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 10 0 0 {name=C_ckb m=1 value=0.3f}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l97 lab=ckb}
C {devices/lab_pin.sym} 80 40 0 1 {name=l98 lab=VSS}
C {devices/capa.sym} 200 10 0 0 {name=C_ckd m=1 value=0.3f}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l99 lab=ckd}
C {devices/lab_pin.sym} 200 40 0 1 {name=l100 lab=VSS}
C {devices/capa.sym} 320 10 0 0 {name=C_a m=1 value=0.3f}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l101 lab=a}
C {devices/lab_pin.sym} 320 40 0 1 {name=l102 lab=VSS}
C {devices/capa.sym} 440 10 0 0 {name=C_b m=1 value=0.3f}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l103 lab=b}
C {devices/lab_pin.sym} 440 40 0 1 {name=l104 lab=VSS}
C {devices/capa.sym} 560 10 0 0 {name=C_fm m=1 value=0.3f}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l105 lab=fm}
C {devices/lab_pin.sym} 560 40 0 1 {name=l106 lab=VSS}
C {devices/capa.sym} 680 10 0 0 {name=C_bb m=1 value=0.3f}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l107 lab=bb}
C {devices/lab_pin.sym} 680 40 0 1 {name=l108 lab=VSS}
C {devices/capa.sym} 800 10 0 0 {name=C_c m=1 value=0.3f}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l109 lab=c}
C {devices/lab_pin.sym} 800 40 0 1 {name=l110 lab=VSS}
C {devices/capa.sym} 920 10 0 0 {name=C_q m=1 value=0.3f}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l111 lab=q}
C {devices/lab_pin.sym} 920 40 0 1 {name=l112 lab=VSS}
C {devices/capa.sym} 1040 10 0 0 {name=C_fs m=1 value=0.3f}
C {devices/lab_pin.sym} 1040 -20 0 1 {name=l113 lab=fs}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l114 lab=VSS}

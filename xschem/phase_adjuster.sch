v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_adjuster.sch   judgment flop and polarity mux} 40 -1500 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -1300 0 0 {name=p1 lab=CKI}
C {devices/lab_pin.sym} 40 -1300 0 0 {name=l1 lab=CKI}
C {devices/ipin.sym} 40 -1260 0 0 {name=p2 lab=REF}
C {devices/lab_pin.sym} 40 -1260 0 0 {name=l2 lab=REF}
C {devices/ipin.sym} 40 -1220 0 0 {name=p3 lab=FB}
C {devices/lab_pin.sym} 40 -1220 0 0 {name=l3 lab=FB}
C {devices/ipin.sym} 40 -1180 0 0 {name=p4 lab=SEL}
C {devices/lab_pin.sym} 40 -1180 0 0 {name=l4 lab=SEL}
C {devices/opin.sym} 40 -1140 0 0 {name=p5 lab=JUDGE}
C {devices/lab_pin.sym} 40 -1140 0 0 {name=l5 lab=JUDGE}
C {devices/opin.sym} 40 -1100 0 0 {name=p6 lab=CKM}
C {devices/lab_pin.sym} 40 -1100 0 0 {name=l6 lab=CKM}
C {devices/iopin.sym} 40 -1060 0 1 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 40 -1060 0 0 {name=l7 lab=VDD}
C {devices/iopin.sym} 40 -1020 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 40 -1020 0 0 {name=l8 lab=VSS}
T {POLARITY MUX} 300 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -1300 0 0 {name=MNpa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -1330 0 1 {name=l9 lab=cka}
C {devices/lab_pin.sym} 130 -1300 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 170 -1270 0 1 {name=l11 lab=CKI}
C {devices/lab_pin.sym} 170 -1300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 -1180 0 0 {name=MPpa L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -1210 0 1 {name=l13 lab=CKI}
C {devices/lab_pin.sym} 130 -1180 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 170 -1150 0 1 {name=l15 lab=cka}
C {devices/lab_pin.sym} 170 -1180 0 1 {name=l16 lab=VDD}
T {always-on pass gate matches the delay of b1} 90 -1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1300 0 0 {name=MPa1 L=0.15 W=1.92 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1330 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 -1300 0 0 {name=l18 lab=cka}
C {devices/lab_pin.sym} 320 -1270 0 1 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 320 -1300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1180 0 0 {name=MNa1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1210 0 1 {name=l21 lab=ckb}
C {devices/lab_pin.sym} 280 -1180 0 0 {name=l22 lab=cka}
C {devices/lab_pin.sym} 320 -1150 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 -1180 0 1 {name=l24 lab=VSS}
T {a1 as b2, PMOS trimmed to centre the mismatch between ss and ff} 300 -1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -1300 0 0 {name=MPb1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -1330 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 530 -1300 0 0 {name=l26 lab=CKI}
C {devices/lab_pin.sym} 570 -1270 0 1 {name=l27 lab=ckd}
C {devices/lab_pin.sym} 570 -1300 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 -1180 0 0 {name=MNb1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -1210 0 1 {name=l29 lab=ckd}
C {devices/lab_pin.sym} 530 -1180 0 0 {name=l30 lab=CKI}
C {devices/lab_pin.sym} 570 -1150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 570 -1180 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -1300 0 0 {name=MPb2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -1330 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 730 -1300 0 0 {name=l34 lab=ckd}
C {devices/lab_pin.sym} 770 -1270 0 1 {name=l35 lab=ckt}
C {devices/lab_pin.sym} 770 -1300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 -1180 0 0 {name=MNb2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -1210 0 1 {name=l37 lab=ckt}
C {devices/lab_pin.sym} 730 -1180 0 0 {name=l38 lab=ckd}
C {devices/lab_pin.sym} 770 -1150 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 770 -1180 0 1 {name=l40 lab=VSS}
T {true branch, b1 loaded by b2 alone} 500 -1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1300 0 0 {name=MPx1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1330 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 980 -1300 0 0 {name=l42 lab=ckt}
C {devices/lab_pin.sym} 1020 -1270 0 1 {name=l43 lab=ckb}
C {devices/lab_pin.sym} 1020 -1300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1180 0 0 {name=MNx1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1210 0 1 {name=l45 lab=ckb}
C {devices/lab_pin.sym} 980 -1180 0 0 {name=l46 lab=ckt}
C {devices/lab_pin.sym} 1020 -1150 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 -1180 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1300 0 0 {name=MPx2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1330 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1180 -1300 0 0 {name=l50 lab=ckb}
C {devices/lab_pin.sym} 1220 -1270 0 1 {name=l51 lab=ckt}
C {devices/lab_pin.sym} 1220 -1300 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1180 0 0 {name=MNx2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1210 0 1 {name=l53 lab=ckt}
C {devices/lab_pin.sym} 1180 -1180 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 1220 -1150 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 -1180 0 1 {name=l56 lab=VSS}
T {cross-coupled pair pulls the ckt and ckb crossings together} 940 -1360 0 0 0.25 0.25 {}
T {SEL is static: minimum buffers for both enable polarities} 1390 -1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -1300 0 0 {name=MPs1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -1330 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1430 -1300 0 0 {name=l58 lab=SEL}
C {devices/lab_pin.sym} 1470 -1270 0 1 {name=l59 lab=seln}
C {devices/lab_pin.sym} 1470 -1300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -1180 0 0 {name=MNs1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -1210 0 1 {name=l61 lab=seln}
C {devices/lab_pin.sym} 1430 -1180 0 0 {name=l62 lab=SEL}
C {devices/lab_pin.sym} 1470 -1150 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1470 -1180 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -1300 0 0 {name=MPs2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -1330 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1630 -1300 0 0 {name=l66 lab=seln}
C {devices/lab_pin.sym} 1670 -1270 0 1 {name=l67 lab=selp}
C {devices/lab_pin.sym} 1670 -1300 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -1180 0 0 {name=MNs2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -1210 0 1 {name=l69 lab=selp}
C {devices/lab_pin.sym} 1630 -1180 0 0 {name=l70 lab=seln}
C {devices/lab_pin.sym} 1670 -1150 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1670 -1180 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=MPm0e L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l74 lab=selp}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l75 lab=m0_p}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -910 0 0 {name=MPm0 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -940 0 1 {name=l77 lab=m0_p}
C {devices/lab_pin.sym} 280 -910 0 0 {name=l78 lab=ckb}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l79 lab=CKM}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -790 0 0 {name=MNm0 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l81 lab=CKM}
C {devices/lab_pin.sym} 280 -790 0 0 {name=l82 lab=ckb}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l83 lab=m0_n}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=MNm0e L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l85 lab=m0_n}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l86 lab=seln}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 -1000 0 0 {name=MPm1e L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -1030 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 530 -1000 0 0 {name=l90 lab=seln}
C {devices/lab_pin.sym} 570 -970 0 1 {name=l91 lab=m1_p}
C {devices/lab_pin.sym} 570 -1000 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 -910 0 0 {name=MPm1 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -940 0 1 {name=l93 lab=m1_p}
C {devices/lab_pin.sym} 530 -910 0 0 {name=l94 lab=ckt}
C {devices/lab_pin.sym} 570 -880 0 1 {name=l95 lab=CKM}
C {devices/lab_pin.sym} 570 -910 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 -790 0 0 {name=MNm1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -820 0 1 {name=l97 lab=CKM}
C {devices/lab_pin.sym} 530 -790 0 0 {name=l98 lab=ckt}
C {devices/lab_pin.sym} 570 -760 0 1 {name=l99 lab=m1_n}
C {devices/lab_pin.sym} 570 -790 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 -700 0 0 {name=MNm1e L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -730 0 1 {name=l101 lab=m1_n}
C {devices/lab_pin.sym} 530 -700 0 0 {name=l102 lab=selp}
C {devices/lab_pin.sym} 570 -670 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 570 -700 0 1 {name=l104 lab=VSS}
T {identical tristate inverters drive the first coarse NAND, SEL=0 passes ckb} 240 -1060 0 0 0.25 0.25 {}
T {1.5/3 um stacked: a 1 to 2 um NAND gate and its wire} 240 -1040 0 0 0.25 0.25 {}
T {JUDGMENT FLOP} 300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPr1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l106 lab=REF}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l107 lab=refn}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MNr1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l109 lab=refn}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l110 lab=REF}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MPr2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l114 lab=refn}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l115 lab=refp}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=MNr2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l117 lab=refp}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l118 lab=refn}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MPf1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l122 lab=FB}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l123 lab=fbd}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=MNf1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l125 lab=fbd}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l126 lab=FB}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MPf2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l130 lab=fbl}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l131 lab=fbp}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MNf2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l133 lab=fbp}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l134 lab=fbl}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l136 lab=VSS}
T {REF and FB each see one inverter driving one inverter, so rx_ref and rx_fb carry equal load} 240 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MPf3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l138 lab=fbp}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l139 lab=fbn}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -380 0 0 {name=MNf3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l141 lab=fbn}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l142 lab=fbp}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MNtm L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l145 lab=ma}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l146 lab=fbp}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l147 lab=refp}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -130 0 0 {name=MPtm L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l149 lab=refp}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l150 lab=fbn}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l151 lab=ma}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l152 lab=VDD}
T {master open while FB is high} 240 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=MPma L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l154 lab=ma}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l155 lab=mb}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -130 0 0 {name=MNma L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l157 lab=mb}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l158 lab=ma}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MPmke L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l162 lab=fbp}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l163 lab=mk_p}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MPmk L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l165 lab=mk_p}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l166 lab=mb}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l167 lab=ma}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MNmk L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l169 lab=ma}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l170 lab=mb}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l171 lab=mk_n}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MNmke L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 1 {name=l173 lab=mk_n}
C {devices/lab_pin.sym} 680 50 0 0 {name=l174 lab=fbn}
C {devices/lab_pin.sym} 720 80 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 720 50 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 -250 0 0 {name=MNts L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -280 0 1 {name=l177 lab=sa}
C {devices/lab_pin.sym} 930 -250 0 0 {name=l178 lab=fbn}
C {devices/lab_pin.sym} 970 -220 0 1 {name=l179 lab=mb}
C {devices/lab_pin.sym} 970 -250 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -130 0 0 {name=MPts L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -160 0 1 {name=l181 lab=mb}
C {devices/lab_pin.sym} 930 -130 0 0 {name=l182 lab=fbp}
C {devices/lab_pin.sym} 970 -100 0 1 {name=l183 lab=sa}
C {devices/lab_pin.sym} 970 -130 0 1 {name=l184 lab=VDD}
T {slave takes the sample as FB falls} 890 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -250 0 0 {name=MPsa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -280 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1130 -250 0 0 {name=l186 lab=sa}
C {devices/lab_pin.sym} 1170 -220 0 1 {name=l187 lab=sb}
C {devices/lab_pin.sym} 1170 -250 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -130 0 0 {name=MNsa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -160 0 1 {name=l189 lab=sb}
C {devices/lab_pin.sym} 1130 -130 0 0 {name=l190 lab=sa}
C {devices/lab_pin.sym} 1170 -100 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1170 -130 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -250 0 0 {name=MPske L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -280 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1330 -250 0 0 {name=l194 lab=fbn}
C {devices/lab_pin.sym} 1370 -220 0 1 {name=l195 lab=sk_p}
C {devices/lab_pin.sym} 1370 -250 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -160 0 0 {name=MPsk L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -190 0 1 {name=l197 lab=sk_p}
C {devices/lab_pin.sym} 1330 -160 0 0 {name=l198 lab=sb}
C {devices/lab_pin.sym} 1370 -130 0 1 {name=l199 lab=sa}
C {devices/lab_pin.sym} 1370 -160 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -40 0 0 {name=MNsk L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -70 0 1 {name=l201 lab=sa}
C {devices/lab_pin.sym} 1330 -40 0 0 {name=l202 lab=sb}
C {devices/lab_pin.sym} 1370 -10 0 1 {name=l203 lab=sk_n}
C {devices/lab_pin.sym} 1370 -40 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 50 0 0 {name=MNske L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 20 0 1 {name=l205 lab=sk_n}
C {devices/lab_pin.sym} 1330 50 0 0 {name=l206 lab=fbp}
C {devices/lab_pin.sym} 1370 80 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1370 50 0 1 {name=l208 lab=VSS}
T {static master-slave, not TSPC: keepers hold JUDGE for a whole CLKDIV period at 125 C} 640 120 0 0 0.25 0.25 {}
T {JUDGE taken off the slave node} 1540 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPq1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l210 lab=sa}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l211 lab=JUDGE}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -130 0 0 {name=MNq1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l213 lab=JUDGE}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=l214 lab=sa}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l216 lab=VSS}
T {JUDGMENT CLOCK DELAY} 1400 -600 0 0 0.3 0.3 {}
T {Four minimum inverters after fbd delay the flop's clock and leave FB's load as it was.} 1400 -570 0 0 0.25 0.25 {}
T {They move the switch point 134, 181 and 103 ps later at tt, ss and ff, to 64 to 127 ps after} 1400 -550 0 0 0.25 0.25 {}
T {DCLK0's fall at either SCLK end. That covers CLK0's pulse narrowing, so no SEL leaves a whole period to cover.} 1400 -530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -500 0 0 {name=MPj1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -530 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 1430 -500 0 0 {name=l301 lab=fbd}
C {devices/lab_pin.sym} 1470 -470 0 1 {name=l302 lab=fbj1}
C {devices/lab_pin.sym} 1470 -500 0 1 {name=l303 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -380 0 0 {name=MNj1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -410 0 1 {name=l304 lab=fbj1}
C {devices/lab_pin.sym} 1430 -380 0 0 {name=l305 lab=fbd}
C {devices/lab_pin.sym} 1470 -350 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 1470 -380 0 1 {name=l307 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -500 0 0 {name=MPj2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -530 0 1 {name=l308 lab=VDD}
C {devices/lab_pin.sym} 1630 -500 0 0 {name=l309 lab=fbj1}
C {devices/lab_pin.sym} 1670 -470 0 1 {name=l310 lab=fbj2}
C {devices/lab_pin.sym} 1670 -500 0 1 {name=l311 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -380 0 0 {name=MNj2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -410 0 1 {name=l312 lab=fbj2}
C {devices/lab_pin.sym} 1630 -380 0 0 {name=l313 lab=fbj1}
C {devices/lab_pin.sym} 1670 -350 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 1670 -380 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -500 0 0 {name=MPj3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -530 0 1 {name=l316 lab=VDD}
C {devices/lab_pin.sym} 1830 -500 0 0 {name=l317 lab=fbj2}
C {devices/lab_pin.sym} 1870 -470 0 1 {name=l318 lab=fbj3}
C {devices/lab_pin.sym} 1870 -500 0 1 {name=l319 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -380 0 0 {name=MNj3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -410 0 1 {name=l320 lab=fbj3}
C {devices/lab_pin.sym} 1830 -380 0 0 {name=l321 lab=fbj2}
C {devices/lab_pin.sym} 1870 -350 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 1870 -380 0 1 {name=l323 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -500 0 0 {name=MPj4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -530 0 1 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 2030 -500 0 0 {name=l325 lab=fbj3}
C {devices/lab_pin.sym} 2070 -470 0 1 {name=l326 lab=fbl}
C {devices/lab_pin.sym} 2070 -500 0 1 {name=l327 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -380 0 0 {name=MNj4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -410 0 1 {name=l328 lab=fbl}
C {devices/lab_pin.sym} 2030 -380 0 0 {name=l329 lab=fbj3}
C {devices/lab_pin.sym} 2070 -350 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 2070 -380 0 1 {name=l331 lab=VSS}
C {devices/capa.sym} 1880 420 0 0 {name=C_fbj1 m=1 value=0.3f}
C {devices/lab_pin.sym} 1880 390 0 1 {name=l332 lab=fbj1}
C {devices/lab_pin.sym} 1880 450 0 1 {name=l333 lab=VSS}
C {devices/capa.sym} 2000 420 0 0 {name=C_fbj2 m=1 value=0.3f}
C {devices/lab_pin.sym} 2000 390 0 1 {name=l334 lab=fbj2}
C {devices/lab_pin.sym} 2000 450 0 1 {name=l335 lab=VSS}
C {devices/capa.sym} 2120 420 0 0 {name=C_fbj3 m=1 value=0.3f}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l336 lab=fbj3}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l337 lab=VSS}
C {devices/capa.sym} 2240 420 0 0 {name=C_fbl m=1 value=0.3f}
C {devices/lab_pin.sym} 2240 390 0 1 {name=l338 lab=fbl}
C {devices/lab_pin.sym} 2240 450 0 1 {name=l339 lab=VSS}
T {estimated wire loads} 40 240 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 280 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 300 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 420 0 0 {name=C_cka m=1 value=0.3f}
C {devices/lab_pin.sym} 80 390 0 1 {name=l217 lab=cka}
C {devices/lab_pin.sym} 80 450 0 1 {name=l218 lab=VSS}
C {devices/capa.sym} 200 420 0 0 {name=C_ckb m=1 value=0.3f}
C {devices/lab_pin.sym} 200 390 0 1 {name=l219 lab=ckb}
C {devices/lab_pin.sym} 200 450 0 1 {name=l220 lab=VSS}
C {devices/capa.sym} 320 420 0 0 {name=C_ckd m=1 value=0.3f}
C {devices/lab_pin.sym} 320 390 0 1 {name=l221 lab=ckd}
C {devices/lab_pin.sym} 320 450 0 1 {name=l222 lab=VSS}
C {devices/capa.sym} 440 420 0 0 {name=C_ckt m=1 value=0.3f}
C {devices/lab_pin.sym} 440 390 0 1 {name=l223 lab=ckt}
C {devices/lab_pin.sym} 440 450 0 1 {name=l224 lab=VSS}
C {devices/capa.sym} 560 420 0 0 {name=C_seln m=1 value=0.3f}
C {devices/lab_pin.sym} 560 390 0 1 {name=l225 lab=seln}
C {devices/lab_pin.sym} 560 450 0 1 {name=l226 lab=VSS}
C {devices/capa.sym} 680 420 0 0 {name=C_selp m=1 value=0.3f}
C {devices/lab_pin.sym} 680 390 0 1 {name=l227 lab=selp}
C {devices/lab_pin.sym} 680 450 0 1 {name=l228 lab=VSS}
C {devices/capa.sym} 800 420 0 0 {name=C_refn m=1 value=0.3f}
C {devices/lab_pin.sym} 800 390 0 1 {name=l229 lab=refn}
C {devices/lab_pin.sym} 800 450 0 1 {name=l230 lab=VSS}
C {devices/capa.sym} 920 420 0 0 {name=C_refp m=1 value=0.3f}
C {devices/lab_pin.sym} 920 390 0 1 {name=l231 lab=refp}
C {devices/lab_pin.sym} 920 450 0 1 {name=l232 lab=VSS}
C {devices/capa.sym} 1040 420 0 0 {name=C_fbd m=1 value=0.3f}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l233 lab=fbd}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l234 lab=VSS}
C {devices/capa.sym} 1160 420 0 0 {name=C_fbp m=1 value=0.3f}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l235 lab=fbp}
C {devices/lab_pin.sym} 1160 450 0 1 {name=l236 lab=VSS}
C {devices/capa.sym} 1280 420 0 0 {name=C_fbn m=1 value=0.3f}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l237 lab=fbn}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l238 lab=VSS}
C {devices/capa.sym} 1400 420 0 0 {name=C_ma m=1 value=0.3f}
C {devices/lab_pin.sym} 1400 390 0 1 {name=l239 lab=ma}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l240 lab=VSS}
C {devices/capa.sym} 1520 420 0 0 {name=C_mb m=1 value=0.3f}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l241 lab=mb}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l242 lab=VSS}
C {devices/capa.sym} 1640 420 0 0 {name=C_sa m=1 value=0.3f}
C {devices/lab_pin.sym} 1640 390 0 1 {name=l243 lab=sa}
C {devices/lab_pin.sym} 1640 450 0 1 {name=l244 lab=VSS}
C {devices/capa.sym} 1760 420 0 0 {name=C_sb m=1 value=0.3f}
C {devices/lab_pin.sym} 1760 390 0 1 {name=l245 lab=sb}
C {devices/lab_pin.sym} 1760 450 0 1 {name=l246 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_adjuster.sch   judgment flop and polarity mux} 40 -1620 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -1110 0 0 {name=p1 lab=CKI}
C {devices/ipin.sym} 60 40 0 0 {name=p2 lab=SEL}
C {devices/ipin.sym} 60 310 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} 60 330 0 0 {name=p4 lab=FB}
C {devices/opin.sym} 1540 -780 0 0 {name=p5 lab=CKM}
C {devices/opin.sym} 600 310 0 0 {name=p6 lab=JUDGE}
C {devices/iopin.sym} 160 -1400 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 160 180 0 1 {name=p8 lab=VSS}

T {POLARITY MUX} 40 -1540 0 0 0.3 0.3 {}
T {always-on pass gate matches the delay of b1} 180 -1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -1190 0 0 {name=MNpa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -1190 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -1190 2 1 {name=MPpa L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -1190 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -1190 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 400 -1190 0 0 {name=l4 lab=VSS}
C {devices/lab_wire.sym} 495 -1270 0 0 {name=l5 lab=cka}
T {a1 as b2, PMOS trimmed to centre the mismatch between ss and ff} 520 -1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -1250 0 0 {name=MPa1 L=0.15 W=1.92 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1250 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 -1130 0 0 {name=MNa1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1130 0 1 {name=l7 lab=VSS}

T {cross-coupled pair pulls the ckt and ckb crossings together} 720 -950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -840 0 0 {name=MPx1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -840 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -720 0 0 {name=MNx1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -720 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -840 0 0 {name=MPx2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -840 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -720 0 0 {name=MNx2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -720 0 1 {name=l11 lab=VSS}

T {true branch, b1 loaded by b2 alone} 180 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -430 0 0 {name=MPb1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -430 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -310 0 0 {name=MNb1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -310 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -430 0 0 {name=MPb2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -310 0 0 {name=MNb2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l15 lab=VSS}
C {devices/lab_wire.sym} 390 -370 0 0 {name=l16 lab=ckd}

T {identical tristate inverters drive the first coarse NAND. SEL=0 enables the ckb one, which inverts} 1000 -1530 0 0 0.25 0.25 {}
T {ckb back to true CKI at CKM, and SEL=1 enables the ckt one, which gives CKI inverted.} 1000 -1510 0 0 0.25 0.25 {}
T {1.5/3 um stacked: a 1 to 2 um NAND gate and its wire} 1000 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1340 0 0 {name=MPm0e L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1340 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1250 0 0 {name=MPm0 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1250 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1130 0 0 {name=MNm0 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1130 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1040 0 0 {name=MNm0e L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1040 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1280 -1340 0 0 {name=l21 lab=selp}
C {devices/lab_pin.sym} 1280 -1040 0 0 {name=l22 lab=seln}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -520 0 0 {name=MPm1e L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -430 0 0 {name=MPm1 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -310 0 0 {name=MNm1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -220 0 0 {name=MNm1e L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l27 lab=seln}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l28 lab=selp}
C {devices/lab_wire.sym} 700 -1190 0 0 {name=l29 lab=ckb}
C {devices/lab_wire.sym} 640 -370 0 0 {name=l30 lab=ckt}

T {SEL is static: minimum buffers for both enable polarities} 180 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -20 0 0 {name=MPs1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MNs1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -20 0 0 {name=MPs2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNs2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 100 0 1 {name=l34 lab=VSS}
C {devices/lab_wire.sym} 400 40 0 0 {name=l35 lab=seln}
C {devices/lab_pin.sym} 620 40 0 1 {name=l36 lab=selp}
C {devices/lab_pin.sym} 160 -980 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 160 -920 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 160 -640 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 160 -580 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l42 lab=VDD}

C {judgment_flop.sym} 400 320 0 0 {name=xjudge}
C {devices/lab_pin.sym} 460 250 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 460 390 0 1 {name=l44 lab=VSS}

T {estimated wire loads} 40 480 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 520 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 540 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 640 0 0 {name=C_cka m=1 value=0.3f}
C {devices/lab_pin.sym} 80 610 0 1 {name=l45 lab=cka}
C {devices/lab_pin.sym} 80 670 0 1 {name=l46 lab=VSS}
C {devices/capa.sym} 200 640 0 0 {name=C_ckb m=1 value=0.3f}
C {devices/lab_pin.sym} 200 610 0 1 {name=l47 lab=ckb}
C {devices/lab_pin.sym} 200 670 0 1 {name=l48 lab=VSS}
C {devices/capa.sym} 320 640 0 0 {name=C_ckd m=1 value=0.3f}
C {devices/lab_pin.sym} 320 610 0 1 {name=l49 lab=ckd}
C {devices/lab_pin.sym} 320 670 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 440 640 0 0 {name=C_ckt m=1 value=0.3f}
C {devices/lab_pin.sym} 440 610 0 1 {name=l51 lab=ckt}
C {devices/lab_pin.sym} 440 670 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 560 640 0 0 {name=C_seln m=1 value=0.3f}
C {devices/lab_pin.sym} 560 610 0 1 {name=l53 lab=seln}
C {devices/lab_pin.sym} 560 670 0 1 {name=l54 lab=VSS}
C {devices/capa.sym} 680 640 0 0 {name=C_selp m=1 value=0.3f}
C {devices/lab_pin.sym} 680 610 0 1 {name=l55 lab=selp}
C {devices/lab_pin.sym} 680 670 0 1 {name=l56 lab=VSS}
N 60 -1110 260 -1110 {lab=CKI}
N 260 -1110 260 -1160 {lab=CKI}
N 260 -1110 440 -1110 {lab=CKI}
N 440 -1110 440 -1160 {lab=CKI}
N 240 -430 240 -310 {lab=CKI}
N 120 -1110 120 -370 {lab=CKI}
N 120 -370 240 -370 {lab=CKI}
N 260 -1220 260 -1270 {lab=cka}
N 260 -1270 440 -1270 {lab=cka}
N 440 -1270 440 -1220 {lab=cka}
N 440 -1270 500 -1270 {lab=cka}
N 500 -1270 500 -1190 {lab=cka}
N 500 -1190 560 -1190 {lab=cka}
N 560 -1250 560 -1130 {lab=cka}
N 600 -1220 600 -1160 {lab=ckb}
N 820 -810 820 -750 {lab=ckb}
N 1020 -840 1020 -720 {lab=ckb}
N 820 -780 900 -780 {lab=ckb}
N 900 -780 900 -1190 {lab=ckb}
N 980 -1190 980 -780 {lab=ckb}
N 980 -780 1020 -780 {lab=ckb}
N 1280 -1250 1280 -1130 {lab=ckb}
N 600 -1190 1280 -1190 {lab=ckb}
N 600 -1400 600 -1280 {lab=VDD}
N 820 -920 820 -870 {lab=VDD}
N 1060 -920 1060 -870 {lab=VDD}
N 280 -580 280 -460 {lab=VDD}
N 520 -580 520 -460 {lab=VDD}
N 1320 -1400 1320 -1370 {lab=VDD}
N 1320 -580 1320 -550 {lab=VDD}
N 280 -100 280 -50 {lab=VDD}
N 520 -100 520 -50 {lab=VDD}
N 160 -1400 1320 -1400 {lab=VDD}
N 160 -920 1060 -920 {lab=VDD}
N 160 -580 1320 -580 {lab=VDD}
N 160 -100 520 -100 {lab=VDD}
N 400 270 400 250 {lab=VDD}
N 400 250 460 250 {lab=VDD}
N 600 -1100 600 -980 {lab=VSS}
N 820 -690 820 -640 {lab=VSS}
N 1060 -690 1060 -640 {lab=VSS}
N 280 -280 280 -160 {lab=VSS}
N 520 -280 520 -160 {lab=VSS}
N 1320 -1010 1320 -980 {lab=VSS}
N 1320 -190 1320 -160 {lab=VSS}
N 280 130 280 180 {lab=VSS}
N 520 130 520 180 {lab=VSS}
N 160 -980 1320 -980 {lab=VSS}
N 160 -640 1060 -640 {lab=VSS}
N 160 -160 1320 -160 {lab=VSS}
N 160 180 520 180 {lab=VSS}
N 400 370 400 390 {lab=VSS}
N 400 390 460 390 {lab=VSS}
N 780 -840 780 -720 {lab=ckt}
N 1060 -810 1060 -750 {lab=ckt}
N 740 -370 740 -780 {lab=ckt}
N 740 -780 780 -780 {lab=ckt}
N 1060 -780 1140 -780 {lab=ckt}
N 1140 -780 1140 -370 {lab=ckt}
N 520 -400 520 -340 {lab=ckt}
N 1280 -430 1280 -310 {lab=ckt}
N 520 -370 1280 -370 {lab=ckt}
N 280 -400 280 -340 {lab=ckd}
N 480 -430 480 -310 {lab=ckd}
N 280 -370 480 -370 {lab=ckd}
N 1320 -1310 1320 -1280 {lab=m0_p}
N 1320 -1220 1320 -1160 {lab=CKM}
N 1320 -400 1320 -340 {lab=CKM}
N 1320 -1190 1440 -1190 {lab=CKM}
N 1440 -1190 1440 -370 {lab=CKM}
N 1440 -370 1320 -370 {lab=CKM}
N 1440 -780 1540 -780 {lab=CKM}
N 1320 -1100 1320 -1070 {lab=m0_n}
N 1320 -490 1320 -460 {lab=m1_p}
N 1320 -280 1320 -250 {lab=m1_n}
N 240 -20 240 100 {lab=SEL}
N 60 40 240 40 {lab=SEL}
N 280 10 280 70 {lab=seln}
N 480 -20 480 100 {lab=seln}
N 280 40 480 40 {lab=seln}
N 520 10 520 70 {lab=selp}
N 520 40 620 40 {lab=selp}
N 60 310 340 310 {lab=REF}
N 60 330 340 330 {lab=FB}
N 460 310 600 310 {lab=JUDGE}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch   TSPC divide-by-8, three ripple stages} 40 -800 0 0 0.4 0.4 {}
T {Each stage toggles on its clock rise and clocks the next one through a static inverter.} 40 -740 0 0 0.25 0.25 {}
T {Every node is rewritten within one clock cycle, so the divider needs no reset.} 40 -720 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 160 -560 0 1 {name=p2 lab=VDD}
C {devices/iopin.sym} 160 -240 0 1 {name=p3 lab=VSS}
T {Stage 1, clocked by IN} 160 -640 0 0 0.25 0.25 {}
C {divider_stage.sym} 220 -400 0 0 {name=xstage1}
N 60 -400 140 -400 {lab=IN}
N 220 -460 220 -560 {lab=VDD}
N 220 -340 220 -240 {lab=VSS}
N 300 -400 340 -400 {lab=qb1}
C {devices/capa.sym} 340 -370 0 0 {name=C_qb1 m=1 value=0.3f}
C {devices/lab_wire.sym} 340 -400 0 0 {name=l1 sig_type=std_logic lab=qb1}
N 340 -340 340 -240 {lab=VSS}
N 340 -400 380 -400 {lab=qb1}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=M2 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -400 380 -460 {lab=qb1}
N 380 -400 380 -340 {lab=qb1}
N 420 -490 420 -560 {lab=VDD}
N 420 -310 420 -240 {lab=VSS}
N 420 -460 440 -460 {lab=VDD}
N 440 -460 440 -560 {lab=VDD}
N 420 -340 440 -340 {lab=VSS}
N 440 -340 440 -240 {lab=VSS}
N 420 -430 420 -400 {lab=q1}
N 420 -400 420 -370 {lab=q1}
N 420 -400 480 -400 {lab=q1}
C {devices/capa.sym} 480 -370 0 0 {name=C_q1 m=1 value=1f}
C {devices/lab_wire.sym} 480 -400 0 0 {name=l2 sig_type=std_logic lab=q1}
N 480 -340 480 -240 {lab=VSS}
T {Stage 2, clocked by q1} 560 -640 0 0 0.25 0.25 {}
C {divider_stage.sym} 620 -400 0 0 {name=xstage2}
N 480 -400 540 -400 {lab=q1}
N 620 -460 620 -560 {lab=VDD}
N 620 -340 620 -240 {lab=VSS}
N 700 -400 740 -400 {lab=qb2}
C {devices/capa.sym} 740 -370 0 0 {name=C_qb2 m=1 value=0.3f}
C {devices/lab_wire.sym} 740 -400 0 0 {name=l3 sig_type=std_logic lab=qb2}
N 740 -340 740 -240 {lab=VSS}
N 740 -400 780 -400 {lab=qb2}
C {sky130_fd_pr/pfet_01v8.sym} 800 -460 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -400 780 -460 {lab=qb2}
N 780 -400 780 -340 {lab=qb2}
N 820 -490 820 -560 {lab=VDD}
N 820 -310 820 -240 {lab=VSS}
N 820 -460 840 -460 {lab=VDD}
N 840 -460 840 -560 {lab=VDD}
N 820 -340 840 -340 {lab=VSS}
N 840 -340 840 -240 {lab=VSS}
N 820 -430 820 -400 {lab=q2}
N 820 -400 820 -370 {lab=q2}
N 820 -400 880 -400 {lab=q2}
C {devices/capa.sym} 880 -370 0 0 {name=C_q2 m=1 value=1f}
C {devices/lab_wire.sym} 880 -400 0 0 {name=l4 sig_type=std_logic lab=q2}
N 880 -340 880 -240 {lab=VSS}
T {Stage 3, clocked by q2} 960 -640 0 0 0.25 0.25 {}
C {divider_stage.sym} 1020 -400 0 0 {name=xstage3}
N 880 -400 940 -400 {lab=q2}
N 1020 -460 1020 -560 {lab=VDD}
N 1020 -340 1020 -240 {lab=VSS}
N 1100 -400 1140 -400 {lab=qb3}
C {devices/capa.sym} 1140 -370 0 0 {name=C_qb3 m=1 value=0.3f}
C {devices/lab_wire.sym} 1140 -400 0 0 {name=l5 sig_type=std_logic lab=qb3}
N 1140 -340 1140 -240 {lab=VSS}
N 1140 -400 1180 -400 {lab=qb3}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -460 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -340 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 -400 1180 -460 {lab=qb3}
N 1180 -400 1180 -340 {lab=qb3}
N 1220 -490 1220 -560 {lab=VDD}
N 1220 -310 1220 -240 {lab=VSS}
N 1220 -460 1240 -460 {lab=VDD}
N 1240 -460 1240 -560 {lab=VDD}
N 1220 -340 1240 -340 {lab=VSS}
N 1240 -340 1240 -240 {lab=VSS}
N 1220 -430 1220 -400 {lab=OUT}
N 1220 -400 1220 -370 {lab=OUT}
N 1220 -400 1320 -400 {lab=OUT}
C {devices/opin.sym} 1320 -400 0 0 {name=p4 lab=OUT}
N 160 -560 220 -560 {lab=VDD}
N 220 -560 420 -560 {lab=VDD}
N 420 -560 440 -560 {lab=VDD}
N 440 -560 620 -560 {lab=VDD}
N 620 -560 820 -560 {lab=VDD}
N 820 -560 840 -560 {lab=VDD}
N 840 -560 1020 -560 {lab=VDD}
N 1020 -560 1220 -560 {lab=VDD}
N 1220 -560 1240 -560 {lab=VDD}
N 160 -240 220 -240 {lab=VSS}
N 220 -240 340 -240 {lab=VSS}
N 340 -240 420 -240 {lab=VSS}
N 420 -240 440 -240 {lab=VSS}
N 440 -240 480 -240 {lab=VSS}
N 480 -240 620 -240 {lab=VSS}
N 620 -240 740 -240 {lab=VSS}
N 740 -240 820 -240 {lab=VSS}
N 820 -240 840 -240 {lab=VSS}
N 840 -240 880 -240 {lab=VSS}
N 880 -240 1020 -240 {lab=VSS}
N 1020 -240 1140 -240 {lab=VSS}
N 1140 -240 1220 -240 {lab=VSS}
N 1220 -240 1240 -240 {lab=VSS}
T {1.26/0.64 um inverter restores q1} 340 -200 0 0 0.25 0.25 {}
T {and drives four clock gates of stage 2} 340 -180 0 0 0.25 0.25 {}
T {1.26/0.64 um inverter restores q2} 740 -200 0 0 0.25 0.25 {}
T {and drives four clock gates of stage 3} 740 -180 0 0 0.25 0.25 {}
T {1.68/0.84 um inverter gives OUT a full} 1140 -200 0 0 0.25 0.25 {}
T {swing into the logic clock buffer} 1140 -180 0 0 0.25 0.25 {}
C {devices/opin.sym} 1900 -400 0 0 {name=p5 lab=PHASE}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l101 sig_type=std_logic lab=PHASE}
T {Phase for the EARLY retimer, high from the first} 1400 -640 0 0 0.25 0.25 {}
T {IN rise after OUT's to the next (q1 low, q2 and OUT high)} 1400 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -500 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -530 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -500 0 0 {name=l103 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1440 -470 0 1 {name=l104 sig_type=std_logic lab=q2_q3_b}
C {devices/lab_pin.sym} 1440 -500 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -500 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -530 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -500 0 0 {name=l107 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1540 -470 0 1 {name=l108 sig_type=std_logic lab=q2_q3_b}
C {devices/lab_pin.sym} 1540 -500 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -340 0 0 {name=M9 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -370 0 1 {name=l110 sig_type=std_logic lab=q2_q3_b}
C {devices/lab_pin.sym} 1400 -340 0 0 {name=l111 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1440 -310 0 1 {name=l112 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1440 -340 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -240 0 0 {name=M10 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -270 0 1 {name=l114 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1400 -240 0 0 {name=l115 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1440 -210 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -240 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -560 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -590 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -560 0 0 {name=l119 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l120 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1700 -560 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -460 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -490 0 1 {name=l122 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1660 -460 0 0 {name=l123 sig_type=std_logic lab=q2_q3_b}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l124 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} 1700 -460 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l126 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l127 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l130 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} 1760 -300 0 0 {name=l131 sig_type=std_logic lab=q2_q3_b}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -300 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1580 -240 0 0 {name=C_q2_q3_b m=1 value=0.3f}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l134 sig_type=std_logic lab=q2_q3_b}
C {devices/lab_pin.sym} 1580 -210 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {minimum 0.42 um PMOS and 0.64 um series NMOS} 1400 -180 0 0 0.25 0.25 {}
T {keep the added load on q2 and OUT small} 1400 -160 0 0 0.25 0.25 {}
T {1.26 um series PMOS raise PHASE well inside the} 1660 -140 0 0 0.25 0.25 {}
T {REF period, 0.42 um NMOS drop it on q1's rise} 1660 -120 0 0 0.25 0.25 {}
T {estimated wire loads} 40 -100 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF).} 40 -60 0 0 0.2 0.2 {}
T {q1 and q2 run 10 um to the clock gates of the next stage. OUT and PHASE are loaded on the sheet above.} 40 -40 0 0 0.2 0.2 {}

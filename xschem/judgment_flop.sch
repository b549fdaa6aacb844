v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {judgment_flop.sch   REF sampled on the delayed fall of FB} 40 -1220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -860 0 0 {name=p1 lab=FB}
C {devices/ipin.sym} 60 -500 0 0 {name=p2 lab=REF}
C {devices/opin.sym} 1880 -500 0 0 {name=p3 lab=JUDGE}
C {devices/iopin.sym} 140 -1000 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 140 180 0 1 {name=p5 lab=VSS}

T {JUDGMENT CLOCK DELAY} 380 -1150 0 0 0.3 0.3 {}
T {Four minimum inverters after fbd delay the flop's clock and leave FB's load as it was.} 380 -1120 0 0 0.25 0.25 {}
T {They move the switch point 134, 181 and 103 ps later at tt, ss and ff, to 64 to 127 ps after} 380 -1100 0 0 0.25 0.25 {}
T {DCLK0's fall at either SCLK end. That covers CLK0's pulse narrowing, so no SEL leaves a whole period to cover.} 380 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -920 0 0 {name=MPf1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -920 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MNf1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -920 0 0 {name=MPj1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -920 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=MNj1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -920 0 0 {name=MPj2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -920 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MNj2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -920 0 0 {name=MPj3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -920 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -800 0 0 {name=MNj3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -920 0 0 {name=MPj4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -920 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MNj4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -920 0 0 {name=MPf2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -920 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MNf2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -920 0 0 {name=MPf3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -920 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=MNf3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 140 -720 0 0 {name=l15 lab=VSS}
C {devices/lab_wire.sym} 310 -860 0 0 {name=l16 lab=fbd}
C {devices/lab_wire.sym} 510 -860 0 0 {name=l17 lab=fbj1}
C {devices/lab_wire.sym} 710 -860 0 0 {name=l18 lab=fbj2}
C {devices/lab_wire.sym} 910 -860 0 0 {name=l19 lab=fbj3}
C {devices/lab_wire.sym} 1110 -860 0 0 {name=l20 lab=fbl}
C {devices/lab_wire.sym} 1310 -860 0 0 {name=l21 lab=fbp}
C {devices/lab_pin.sym} 1520 -860 0 1 {name=l22 lab=fbn}

T {JUDGMENT FLOP} 40 -700 0 0 0.3 0.3 {}
T {REF and FB each see one inverter driving one inverter, so rx_ref and rx_fb carry equal load} 200 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MPr1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=MNr1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MPr2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MNr2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 140 -640 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l28 lab=VSS}
C {devices/lab_wire.sym} 310 -500 0 0 {name=l29 lab=refn}

T {master open while FB is high} 540 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -500 0 0 {name=MNtm L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -500 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -500 2 1 {name=MPtm L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -500 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l32 lab=fbp}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l33 lab=fbn}
C {devices/lab_wire.sym} 490 -500 0 0 {name=l34 lab=refp}
C {devices/lab_wire.sym} 820 -590 0 0 {name=l35 lab=ma}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MPma L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=MNma L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l37 lab=VSS}

T {slave takes the sample as FB falls} 1080 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -500 0 0 {name=MNts L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -500 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -500 2 1 {name=MPts L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=l40 lab=fbn}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l41 lab=fbp}
C {devices/lab_wire.sym} 1010 -500 0 0 {name=l42 lab=mb}
C {devices/lab_wire.sym} 1360 -590 0 0 {name=l43 lab=sa}

T {JUDGE taken off the slave node} 1660 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -560 0 0 {name=MPq1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -560 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -440 0 0 {name=MNq1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -440 0 1 {name=l45 lab=VSS}

T {master keeper} 820 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 1 {name=MPmke L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -110 0 1 {name=MPmk L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -110 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 10 0 1 {name=MNmk L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 10 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 1 {name=MNmke L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 100 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1000 -200 0 1 {name=l50 lab=fbp}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l51 lab=fbn}

T {slave latch and keeper} 1360 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -110 0 0 {name=MPsa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 10 0 0 {name=MNsa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -200 0 0 {name=MPske L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -110 0 0 {name=MPsk L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -110 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 10 0 0 {name=MNsk L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 10 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=MNske L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 100 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l58 lab=fbn}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l59 lab=fbp}
C {devices/lab_wire.sym} 1490 -50 0 0 {name=l60 lab=sb}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l61 lab=VDD}
T {static master-slave, not TSPC: keepers hold JUDGE for a whole CLKDIV period at 125 C} 800 220 0 0 0.25 0.25 {}

T {estimated wire loads} 40 300 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 340 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 360 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 460 0 0 {name=C_fbd m=1 value=0.3f}
C {devices/lab_pin.sym} 80 430 0 1 {name=l62 lab=fbd}
C {devices/lab_pin.sym} 80 490 0 1 {name=l63 lab=VSS}
C {devices/capa.sym} 200 460 0 0 {name=C_fbj1 m=1 value=0.3f}
C {devices/lab_pin.sym} 200 430 0 1 {name=l64 lab=fbj1}
C {devices/lab_pin.sym} 200 490 0 1 {name=l65 lab=VSS}
C {devices/capa.sym} 320 460 0 0 {name=C_fbj2 m=1 value=0.3f}
C {devices/lab_pin.sym} 320 430 0 1 {name=l66 lab=fbj2}
C {devices/lab_pin.sym} 320 490 0 1 {name=l67 lab=VSS}
C {devices/capa.sym} 440 460 0 0 {name=C_fbj3 m=1 value=0.3f}
C {devices/lab_pin.sym} 440 430 0 1 {name=l68 lab=fbj3}
C {devices/lab_pin.sym} 440 490 0 1 {name=l69 lab=VSS}
C {devices/capa.sym} 560 460 0 0 {name=C_fbl m=1 value=0.3f}
C {devices/lab_pin.sym} 560 430 0 1 {name=l70 lab=fbl}
C {devices/lab_pin.sym} 560 490 0 1 {name=l71 lab=VSS}
C {devices/capa.sym} 680 460 0 0 {name=C_fbp m=1 value=0.3f}
C {devices/lab_pin.sym} 680 430 0 1 {name=l72 lab=fbp}
C {devices/lab_pin.sym} 680 490 0 1 {name=l73 lab=VSS}
C {devices/capa.sym} 800 460 0 0 {name=C_fbn m=1 value=0.3f}
C {devices/lab_pin.sym} 800 430 0 1 {name=l74 lab=fbn}
C {devices/lab_pin.sym} 800 490 0 1 {name=l75 lab=VSS}
C {devices/capa.sym} 920 460 0 0 {name=C_refn m=1 value=0.3f}
C {devices/lab_pin.sym} 920 430 0 1 {name=l76 lab=refn}
C {devices/lab_pin.sym} 920 490 0 1 {name=l77 lab=VSS}
C {devices/capa.sym} 1040 460 0 0 {name=C_refp m=1 value=0.3f}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l78 lab=refp}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l79 lab=VSS}
C {devices/capa.sym} 1160 460 0 0 {name=C_ma m=1 value=0.3f}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l80 lab=ma}
C {devices/lab_pin.sym} 1160 490 0 1 {name=l81 lab=VSS}
C {devices/capa.sym} 1280 460 0 0 {name=C_mb m=1 value=0.3f}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l82 lab=mb}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l83 lab=VSS}
C {devices/capa.sym} 1400 460 0 0 {name=C_sa m=1 value=0.3f}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l84 lab=sa}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l85 lab=VSS}
C {devices/capa.sym} 1520 460 0 0 {name=C_sb m=1 value=0.3f}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l86 lab=sb}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l87 lab=VSS}
N 180 -920 180 -800 {lab=FB}
N 60 -860 180 -860 {lab=FB}
N 220 -890 220 -830 {lab=fbd}
N 380 -920 380 -800 {lab=fbd}
N 220 -860 380 -860 {lab=fbd}
N 220 -1000 220 -950 {lab=VDD}
N 420 -1000 420 -950 {lab=VDD}
N 620 -1000 620 -950 {lab=VDD}
N 820 -1000 820 -950 {lab=VDD}
N 1020 -1000 1020 -950 {lab=VDD}
N 1220 -1000 1220 -950 {lab=VDD}
N 1420 -1000 1420 -950 {lab=VDD}
N 140 -1000 1420 -1000 {lab=VDD}
N 220 -640 220 -590 {lab=VDD}
N 420 -640 420 -590 {lab=VDD}
N 140 -640 1760 -640 {lab=VDD}
N 920 -640 920 -590 {lab=VDD}
N 1760 -640 1760 -590 {lab=VDD}
N 960 -260 960 -230 {lab=VDD}
N 1420 -260 1420 -140 {lab=VDD}
N 1560 -260 1560 -230 {lab=VDD}
N 800 -260 1560 -260 {lab=VDD}
N 220 -770 220 -720 {lab=VSS}
N 420 -770 420 -720 {lab=VSS}
N 620 -770 620 -720 {lab=VSS}
N 820 -770 820 -720 {lab=VSS}
N 1020 -770 1020 -720 {lab=VSS}
N 1220 -770 1220 -720 {lab=VSS}
N 1420 -770 1420 -720 {lab=VSS}
N 140 -720 1420 -720 {lab=VSS}
N 220 -410 220 -360 {lab=VSS}
N 420 -410 420 -360 {lab=VSS}
N 140 -360 1760 -360 {lab=VSS}
N 920 -410 920 -360 {lab=VSS}
N 1760 -410 1760 -360 {lab=VSS}
N 960 130 960 180 {lab=VSS}
N 1420 40 1420 180 {lab=VSS}
N 1560 130 1560 180 {lab=VSS}
N 140 180 1560 180 {lab=VSS}
N 420 -890 420 -830 {lab=fbj1}
N 580 -920 580 -800 {lab=fbj1}
N 420 -860 580 -860 {lab=fbj1}
N 620 -890 620 -830 {lab=fbj2}
N 780 -920 780 -800 {lab=fbj2}
N 620 -860 780 -860 {lab=fbj2}
N 820 -890 820 -830 {lab=fbj3}
N 980 -920 980 -800 {lab=fbj3}
N 820 -860 980 -860 {lab=fbj3}
N 1020 -890 1020 -830 {lab=fbl}
N 1180 -920 1180 -800 {lab=fbl}
N 1020 -860 1180 -860 {lab=fbl}
N 1220 -890 1220 -830 {lab=fbp}
N 1380 -920 1380 -800 {lab=fbp}
N 1220 -860 1380 -860 {lab=fbp}
N 1420 -890 1420 -830 {lab=fbn}
N 1420 -860 1520 -860 {lab=fbn}
N 180 -560 180 -440 {lab=REF}
N 60 -500 180 -500 {lab=REF}
N 220 -530 220 -470 {lab=refn}
N 380 -560 380 -440 {lab=refn}
N 220 -500 380 -500 {lab=refn}
N 420 -530 420 -470 {lab=refp}
N 420 -500 500 -500 {lab=refp}
N 500 -500 500 -420 {lab=refp}
N 500 -420 600 -420 {lab=refp}
N 600 -470 600 -420 {lab=refp}
N 600 -420 740 -420 {lab=refp}
N 740 -420 740 -470 {lab=refp}
N 600 -530 600 -590 {lab=ma}
N 600 -590 740 -590 {lab=ma}
N 740 -590 740 -530 {lab=ma}
N 740 -590 840 -590 {lab=ma}
N 840 -590 840 -500 {lab=ma}
N 840 -500 880 -500 {lab=ma}
N 880 -560 880 -440 {lab=ma}
N 960 -80 960 -20 {lab=ma}
N 960 -50 840 -50 {lab=ma}
N 840 -50 840 -500 {lab=ma}
N 920 -530 920 -470 {lab=mb}
N 920 -500 1060 -500 {lab=mb}
N 1060 -500 1060 -420 {lab=mb}
N 1060 -420 1140 -420 {lab=mb}
N 1140 -470 1140 -420 {lab=mb}
N 1140 -420 1280 -420 {lab=mb}
N 1280 -420 1280 -470 {lab=mb}
N 1000 -110 1000 10 {lab=mb}
N 1060 -420 1060 -50 {lab=mb}
N 1060 -50 1000 -50 {lab=mb}
N 1140 -530 1140 -590 {lab=sa}
N 1140 -590 1280 -590 {lab=sa}
N 1280 -590 1280 -530 {lab=sa}
N 1280 -590 1640 -590 {lab=sa}
N 1640 -590 1640 -500 {lab=sa}
N 1640 -500 1720 -500 {lab=sa}
N 1720 -560 1720 -440 {lab=sa}
N 1380 -110 1380 10 {lab=sa}
N 1380 -590 1380 -110 {lab=sa}
N 1560 -80 1560 -20 {lab=sa}
N 1560 -50 1640 -50 {lab=sa}
N 1640 -50 1640 -500 {lab=sa}
N 1760 -530 1760 -470 {lab=JUDGE}
N 1760 -500 1880 -500 {lab=JUDGE}
N 960 -170 960 -140 {lab=mk_p}
N 960 40 960 70 {lab=mk_n}
N 1420 -80 1420 -20 {lab=sb}
N 1520 -110 1520 10 {lab=sb}
N 1420 -50 1520 -50 {lab=sb}
N 1560 -170 1560 -140 {lab=sk_p}
N 1560 40 1560 70 {lab=sk_n}

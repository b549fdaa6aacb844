v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_stage.sch   TSPC toggle stage} 40 -880 0 0 0.4 0.4 {}
T {Toggles on every CK rise with its own QB fed back as data.} 40 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -340 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -530 220 -600 {lab=VDD}
N 220 -500 240 -500 {lab=VDD}
N 240 -500 240 -600 {lab=VDD}
N 420 -530 420 -600 {lab=VDD}
N 420 -500 440 -500 {lab=VDD}
N 440 -500 440 -600 {lab=VDD}
N 620 -530 620 -600 {lab=VDD}
N 620 -500 640 -500 {lab=VDD}
N 640 -500 640 -600 {lab=VDD}
N 220 -400 240 -400 {lab=VDD}
N 240 -400 240 -500 {lab=VDD}
N 220 -190 220 -120 {lab=VSS}
N 220 -220 240 -220 {lab=VSS}
N 240 -220 240 -120 {lab=VSS}
N 420 -190 420 -120 {lab=VSS}
N 420 -220 440 -220 {lab=VSS}
N 440 -220 440 -120 {lab=VSS}
N 620 -190 620 -120 {lab=VSS}
N 620 -220 640 -220 {lab=VSS}
N 640 -220 640 -120 {lab=VSS}
N 420 -340 440 -340 {lab=VSS}
N 440 -340 440 -220 {lab=VSS}
N 620 -340 640 -340 {lab=VSS}
N 640 -340 640 -220 {lab=VSS}
N 220 -600 240 -600 {lab=VDD}
N 240 -600 420 -600 {lab=VDD}
N 420 -600 440 -600 {lab=VDD}
N 440 -600 620 -600 {lab=VDD}
N 620 -600 640 -600 {lab=VDD}
N 640 -600 680 -600 {lab=VDD}
N 220 -120 240 -120 {lab=VSS}
N 240 -120 300 -120 {lab=VSS}
N 300 -120 420 -120 {lab=VSS}
N 420 -120 440 -120 {lab=VSS}
N 440 -120 500 -120 {lab=VSS}
N 500 -120 620 -120 {lab=VSS}
N 620 -120 640 -120 {lab=VSS}
N 640 -120 680 -120 {lab=VSS}
C {devices/iopin.sym} 680 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 680 -120 0 0 {name=p2 lab=VSS}
N 220 -470 220 -430 {lab=a}
N 220 -370 220 -340 {lab=n}
N 220 -340 220 -250 {lab=n}
N 220 -340 300 -340 {lab=n}
N 300 -340 380 -340 {lab=n}
C {devices/capa.sym} 300 -310 0 0 {name=C_n m=1 value=0.3f}
C {devices/lab_wire.sym} 300 -340 0 0 {name=l1 sig_type=std_logic lab=n}
N 300 -280 300 -120 {lab=VSS}
N 420 -470 420 -420 {lab=m}
N 420 -420 420 -370 {lab=m}
N 420 -310 420 -250 {lab=b}
N 420 -420 500 -420 {lab=m}
N 500 -420 540 -420 {lab=m}
N 540 -420 540 -500 {lab=m}
N 540 -500 580 -500 {lab=m}
N 540 -420 540 -220 {lab=m}
N 540 -220 580 -220 {lab=m}
C {devices/capa.sym} 500 -390 0 0 {name=C_m m=1 value=0.3f}
C {devices/lab_wire.sym} 500 -420 0 0 {name=l2 sig_type=std_logic lab=m}
N 500 -360 500 -120 {lab=VSS}
N 620 -470 620 -420 {lab=QB}
N 620 -420 620 -370 {lab=QB}
N 620 -310 620 -250 {lab=c}
N 620 -420 800 -420 {lab=QB}
N 800 -420 860 -420 {lab=QB}
C {devices/opin.sym} 860 -420 0 0 {name=p3 lab=QB}
N 800 -420 800 -660 {lab=QB}
N 800 -660 140 -660 {lab=QB}
N 140 -660 140 -500 {lab=QB}
N 140 -500 180 -500 {lab=QB}
N 800 -420 800 -60 {lab=QB}
N 800 -60 140 -60 {lab=QB}
N 140 -60 140 -220 {lab=QB}
N 140 -220 180 -220 {lab=QB}
C {devices/ipin.sym} 80 -400 0 0 {name=p4 lab=CK}
N 80 -400 180 -400 {lab=CK}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l3 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l4 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l5 sig_type=std_logic lab=CK}
T {p-latch, n follows QB} 100 -20 0 0 0.25 0.25 {}
T {while CK is low} 100 0 0 0 0.25 0.25 {}
T {0.42 um NMOS keeps} 100 30 0 0 0.25 0.25 {}
T {the load on QB light} 100 50 0 0 0.25 0.25 {}
T {precharged stage, m falls} 340 -20 0 0 0.25 0.25 {}
T {on the CK rise if n is high} 340 0 0 0 0.25 0.25 {}
T {n-latch, QB follows not m} 560 -20 0 0 0.25 0.25 {}
T {while CK is high} 560 0 0 0 0.25 0.25 {}
T {0.84 um stacks: stage delay well inside an 800 MHz half period at ss} 340 40 0 0 0.25 0.25 {}
T {estimated wire loads} 40 120 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF).} 40 160 0 0 0.2 0.2 {}
T {QB is loaded on the sheet above. Stack nodes get none, because their shared diffusion is already in ad and as.} 40 180 0 0 0.2 0.2 {}

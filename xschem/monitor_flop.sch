v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {monitor_flop.sch   sense-amplifier flop of the window detector} 40 -1260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -1180 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -1150 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -1000 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 60 -200 0 0 {name=p4 lab=CK}
T {D delayed by two gates more than CK} 140 -1200 0 0 0.25 0.25 {}
T {The sense amplifier takes its decision well after its clock edge at ss hot, and} 140 -1180 0 0 0.25 0.25 {}
T {a later D cancels that, so the trip stays near the passive offset at every corner.} 140 -1160 0 0 0.25 0.25 {}
T {1.68/0.84 um first stages give both ports the same load} 140 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1060 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -940 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -1060 180 -1000 {lab=D}
N 180 -1000 180 -940 {lab=D}
N 220 -1030 220 -1000 {lab=d_first}
N 220 -1000 220 -970 {lab=d_first}
N 220 -1060 240 -1060 {lab=VDD}
N 240 -1060 240 -1090 {lab=VDD}
N 240 -1090 220 -1090 {lab=VDD}
N 220 -1090 220 -1110 {lab=VDD}
C {devices/lab_pin.sym} 220 -1110 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 220 -940 240 -940 {lab=VSS}
N 240 -940 240 -910 {lab=VSS}
N 240 -910 220 -910 {lab=VSS}
N 220 -910 220 -890 {lab=VSS}
C {devices/lab_pin.sym} 220 -890 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 60 -1000 180 -1000 {lab=D}
N 220 -1000 280 -1000 {lab=d_first}
C {devices/capa.sym} 280 -970 0 0 {name=C_d_first m=1 value=0.3f}
C {devices/lab_pin.sym} 280 -940 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 220 -1000 0 0 {name=l4 sig_type=std_logic lab=d_first}
C {sky130_fd_pr/pfet_01v8.sym} 360 -1060 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -940 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 -1060 340 -1000 {lab=d_first}
N 340 -1000 340 -940 {lab=d_first}
N 380 -1030 380 -1000 {lab=d_second}
N 380 -1000 380 -970 {lab=d_second}
N 380 -1060 400 -1060 {lab=VDD}
N 400 -1060 400 -1090 {lab=VDD}
N 400 -1090 380 -1090 {lab=VDD}
N 380 -1090 380 -1110 {lab=VDD}
C {devices/lab_pin.sym} 380 -1110 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 380 -940 400 -940 {lab=VSS}
N 400 -940 400 -910 {lab=VSS}
N 400 -910 380 -910 {lab=VSS}
N 380 -910 380 -890 {lab=VSS}
C {devices/lab_pin.sym} 380 -890 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 280 -1000 340 -1000 {lab=d_first}
N 380 -1000 440 -1000 {lab=d_second}
C {devices/capa.sym} 440 -970 0 0 {name=C_d_second m=1 value=0.3f}
C {devices/lab_pin.sym} 440 -940 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 380 -1000 0 0 {name=l8 sig_type=std_logic lab=d_second}
C {sky130_fd_pr/pfet_01v8.sym} 520 -1060 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -940 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -1060 500 -1000 {lab=d_second}
N 500 -1000 500 -940 {lab=d_second}
N 540 -1030 540 -1000 {lab=d_bar}
N 540 -1000 540 -970 {lab=d_bar}
N 540 -1060 560 -1060 {lab=VDD}
N 560 -1060 560 -1090 {lab=VDD}
N 560 -1090 540 -1090 {lab=VDD}
N 540 -1090 540 -1110 {lab=VDD}
C {devices/lab_pin.sym} 540 -1110 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 540 -940 560 -940 {lab=VSS}
N 560 -940 560 -910 {lab=VSS}
N 560 -910 540 -910 {lab=VSS}
N 540 -910 540 -890 {lab=VSS}
C {devices/lab_pin.sym} 540 -890 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 440 -1000 500 -1000 {lab=d_second}
N 540 -1000 600 -1000 {lab=d_bar}
C {devices/capa.sym} 600 -970 0 0 {name=C_d_bar m=1 value=0.3f}
C {devices/lab_pin.sym} 600 -940 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 540 -1000 0 0 {name=l12 sig_type=std_logic lab=d_bar}
N 600 -1000 640 -1000 {lab=d_bar}
C {sky130_fd_pr/pfet_01v8.sym} 680 -1060 0 0 {name=M7 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -940 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 -1060 660 -1000 {lab=d_bar}
N 660 -1000 660 -940 {lab=d_bar}
N 700 -1030 700 -1000 {lab=d_true}
N 700 -1000 700 -970 {lab=d_true}
N 700 -1060 720 -1060 {lab=VDD}
N 720 -1060 720 -1090 {lab=VDD}
N 720 -1090 700 -1090 {lab=VDD}
N 700 -1090 700 -1110 {lab=VDD}
C {devices/lab_pin.sym} 700 -1110 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 700 -940 720 -940 {lab=VSS}
N 720 -940 720 -910 {lab=VSS}
N 720 -910 700 -910 {lab=VSS}
N 700 -910 700 -890 {lab=VSS}
C {devices/lab_pin.sym} 700 -890 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 640 -1000 660 -1000 {lab=d_bar}
N 700 -1000 760 -1000 {lab=d_true}
C {devices/capa.sym} 760 -970 0 0 {name=C_d_true m=1 value=0.3f}
C {devices/lab_pin.sym} 760 -940 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 -1000 0 0 {name=l16 sig_type=std_logic lab=d_true}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -260 180 -200 {lab=CK}
N 180 -200 180 -140 {lab=CK}
N 220 -230 220 -200 {lab=ck_bar}
N 220 -200 220 -170 {lab=ck_bar}
N 220 -260 240 -260 {lab=VDD}
N 240 -260 240 -290 {lab=VDD}
N 240 -290 220 -290 {lab=VDD}
N 220 -290 220 -310 {lab=VDD}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 220 -140 240 -140 {lab=VSS}
N 240 -140 240 -110 {lab=VSS}
N 240 -110 220 -110 {lab=VSS}
N 220 -110 220 -90 {lab=VSS}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 60 -200 180 -200 {lab=CK}
N 220 -200 280 -200 {lab=ck_bar}
C {devices/capa.sym} 280 -170 0 0 {name=C_ck_bar m=1 value=0.3f}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 220 -200 0 0 {name=l20 sig_type=std_logic lab=ck_bar}
C {sky130_fd_pr/pfet_01v8.sym} 360 -260 0 0 {name=M11 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -140 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 -260 340 -200 {lab=ck_bar}
N 340 -200 340 -140 {lab=ck_bar}
N 380 -230 380 -200 {lab=clock}
N 380 -200 380 -170 {lab=clock}
N 380 -260 400 -260 {lab=VDD}
N 400 -260 400 -290 {lab=VDD}
N 400 -290 380 -290 {lab=VDD}
N 380 -290 380 -310 {lab=VDD}
C {devices/lab_pin.sym} 380 -310 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 380 -140 400 -140 {lab=VSS}
N 400 -140 400 -110 {lab=VSS}
N 400 -110 380 -110 {lab=VSS}
N 380 -110 380 -90 {lab=VSS}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 280 -200 340 -200 {lab=ck_bar}
N 380 -200 440 -200 {lab=clock}
C {devices/capa.sym} 440 -170 0 0 {name=C_clock m=1 value=0.3f}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 380 -200 0 0 {name=l24 sig_type=std_logic lab=clock}
C {sky130_fd_pr/pfet_01v8.sym} 520 -260 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -140 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -260 500 -200 {lab=clock}
N 500 -200 500 -140 {lab=clock}
N 540 -230 540 -200 {lab=clock_bar}
N 540 -200 540 -170 {lab=clock_bar}
N 540 -260 560 -260 {lab=VDD}
N 560 -260 560 -290 {lab=VDD}
N 560 -290 540 -290 {lab=VDD}
N 540 -290 540 -310 {lab=VDD}
C {devices/lab_pin.sym} 540 -310 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 540 -140 560 -140 {lab=VSS}
N 560 -140 560 -110 {lab=VSS}
N 560 -110 540 -110 {lab=VSS}
N 540 -110 540 -90 {lab=VSS}
C {devices/lab_pin.sym} 540 -90 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 440 -200 500 -200 {lab=clock}
N 540 -200 600 -200 {lab=clock_bar}
C {devices/capa.sym} 600 -170 0 0 {name=C_clock_bar m=1 value=0.3f}
C {devices/lab_pin.sym} 600 -140 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 540 -200 0 0 {name=l28 sig_type=std_logic lab=clock_bar}
C {sky130_fd_pr/pfet_01v8.sym} 680 -260 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -140 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 -260 660 -200 {lab=clock_bar}
N 660 -200 660 -140 {lab=clock_bar}
N 700 -230 700 -200 {lab=clock_late}
N 700 -200 700 -170 {lab=clock_late}
N 700 -260 720 -260 {lab=VDD}
N 720 -260 720 -290 {lab=VDD}
N 720 -290 700 -290 {lab=VDD}
N 700 -290 700 -310 {lab=VDD}
C {devices/lab_pin.sym} 700 -310 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 700 -140 720 -140 {lab=VSS}
N 720 -140 720 -110 {lab=VSS}
N 720 -110 700 -110 {lab=VSS}
N 700 -110 700 -90 {lab=VSS}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 600 -200 660 -200 {lab=clock_bar}
N 700 -200 760 -200 {lab=clock_late}
C {devices/capa.sym} 760 -170 0 0 {name=C_clock_late m=1 value=0.3f}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 -200 0 0 {name=l32 sig_type=std_logic lab=clock_late}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -900 0 1 {name=M18 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -900 0 0 {name=M19 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -780 0 1 {name=M16 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -780 0 0 {name=M17 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -620 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -620 0 1 {name=M15 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 -500 0 0 {name=M13 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 890 -880 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 890 -750 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1610 -860 0 1 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1610 -750 0 1 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -700 1 1 {name=M24 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 -900 1080 -900 {lab=VDD}
N 1080 -900 1080 -930 {lab=VDD}
N 1080 -930 1100 -930 {lab=VDD}
N 1100 -930 1100 -950 {lab=VDD}
C {devices/lab_pin.sym} 1100 -950 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1400 -900 1420 -900 {lab=VDD}
N 1420 -900 1420 -930 {lab=VDD}
N 1420 -930 1400 -930 {lab=VDD}
N 1400 -930 1400 -950 {lab=VDD}
C {devices/lab_pin.sym} 1400 -950 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 1100 -780 1080 -780 {lab=VSS}
C {devices/lab_pin.sym} 1080 -780 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1400 -780 1420 -780 {lab=VSS}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1100 -620 1120 -620 {lab=VSS}
C {devices/lab_pin.sym} 1120 -620 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1400 -620 1380 -620 {lab=VSS}
C {devices/lab_pin.sym} 1380 -620 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 910 -880 930 -880 {lab=VDD}
N 930 -880 930 -910 {lab=VDD}
N 930 -910 910 -910 {lab=VDD}
N 910 -910 910 -930 {lab=VDD}
C {devices/lab_pin.sym} 910 -930 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 870 -880 0 0 {name=l40 sig_type=std_logic lab=clock}
N 910 -750 930 -750 {lab=VDD}
N 930 -750 930 -780 {lab=VDD}
N 930 -780 910 -780 {lab=VDD}
N 910 -780 910 -800 {lab=VDD}
C {devices/lab_pin.sym} 910 -800 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 870 -750 0 0 {name=l42 sig_type=std_logic lab=clock}
N 1590 -860 1570 -860 {lab=VDD}
N 1570 -860 1570 -890 {lab=VDD}
N 1570 -890 1590 -890 {lab=VDD}
N 1590 -890 1590 -910 {lab=VDD}
C {devices/lab_pin.sym} 1590 -910 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -860 0 1 {name=l44 sig_type=std_logic lab=clock}
N 1590 -750 1570 -750 {lab=VDD}
N 1570 -750 1570 -780 {lab=VDD}
N 1570 -780 1590 -780 {lab=VDD}
N 1590 -780 1590 -800 {lab=VDD}
C {devices/lab_pin.sym} 1590 -800 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -750 0 1 {name=l46 sig_type=std_logic lab=clock}
N 1100 -870 1100 -850 {lab=high_n}
N 1100 -850 1100 -810 {lab=high_n}
N 1400 -870 1400 -830 {lab=low_n}
N 1400 -830 1400 -810 {lab=low_n}
N 1140 -900 1140 -830 {lab=low_n}
N 1140 -830 1140 -780 {lab=low_n}
N 1360 -900 1360 -850 {lab=high_n}
N 1360 -850 1360 -780 {lab=high_n}
N 1100 -850 1360 -850 {lab=high_n}
N 1400 -830 1140 -830 {lab=low_n}
N 910 -850 1040 -850 {lab=high_n}
N 1040 -850 1100 -850 {lab=high_n}
N 1590 -830 1400 -830 {lab=low_n}
C {devices/lab_wire.sym} 1040 -850 0 0 {name=l47 sig_type=std_logic lab=high_n}
C {devices/lab_wire.sym} 1650 -830 0 0 {name=l48 sig_type=std_logic lab=low_n}
N 1100 -750 1100 -720 {lab=left}
N 1100 -720 1100 -650 {lab=left}
N 910 -720 1100 -720 {lab=left}
N 1100 -720 1220 -720 {lab=left}
N 1400 -750 1400 -720 {lab=right}
N 1400 -720 1400 -650 {lab=right}
N 1590 -720 1400 -720 {lab=right}
N 1280 -720 1400 -720 {lab=right}
C {devices/lab_wire.sym} 1100 -720 0 0 {name=l49 sig_type=std_logic lab=left}
C {devices/lab_wire.sym} 1400 -720 0 0 {name=l50 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1250 -680 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 1250 -720 1250 -740 {lab=VSS}
C {devices/lab_pin.sym} 1250 -740 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 1100 -590 1100 -560 {lab=tail}
N 1100 -560 1250 -560 {lab=tail}
N 1400 -590 1400 -560 {lab=tail}
N 1400 -560 1250 -560 {lab=tail}
N 1250 -560 1250 -530 {lab=tail}
C {devices/lab_wire.sym} 1250 -560 0 0 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1210 -500 0 0 {name=l54 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1250 -470 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 1250 -500 1270 -500 {lab=VSS}
C {devices/lab_pin.sym} 1270 -500 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 760 -1000 820 -1000 {lab=d_true}
N 820 -1000 820 -620 {lab=d_true}
N 820 -620 1060 -620 {lab=d_true}
N 640 -1000 640 -420 {lab=d_bar}
N 640 -420 1460 -420 {lab=d_bar}
N 1460 -420 1460 -620 {lab=d_bar}
N 1460 -620 1440 -620 {lab=d_bar}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -700 0 1 {name=M29 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -700 0 0 {name=M30 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -580 0 0 {name=M31 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1800 -700 1780 -700 {lab=VSS}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 1920 -700 1940 -700 {lab=VSS}
C {devices/lab_pin.sym} 1940 -700 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1900 -580 1920 -580 {lab=VSS}
N 1920 -580 1920 -550 {lab=VSS}
N 1920 -550 1900 -550 {lab=VSS}
N 1900 -550 1900 -530 {lab=VSS}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 1040 -850 1040 -990 {lab=high_n}
N 1040 -990 1250 -990 {lab=high_n}
C {devices/capa.sym} 1250 -960 0 0 {name=C_high_n m=1 value=0.3f}
C {devices/lab_pin.sym} 1250 -930 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 1250 -990 1800 -990 {lab=high_n}
N 1800 -990 1800 -760 {lab=high_n}
N 1800 -760 1800 -730 {lab=high_n}
N 1800 -760 1880 -760 {lab=high_n}
N 1880 -760 1880 -700 {lab=high_n}
N 1590 -830 1650 -830 {lab=low_n}
C {devices/capa.sym} 1650 -800 0 0 {name=C_low_n m=1 value=0.3f}
C {devices/lab_pin.sym} 1650 -770 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 1650 -830 1710 -830 {lab=low_n}
N 1710 -830 1710 -780 {lab=low_n}
N 1710 -780 1840 -780 {lab=low_n}
N 1840 -780 1920 -780 {lab=low_n}
N 1920 -780 1920 -730 {lab=low_n}
N 1840 -780 1840 -700 {lab=low_n}
N 1800 -670 1800 -640 {lab=late_tail}
N 1800 -640 1900 -640 {lab=late_tail}
N 1920 -670 1920 -640 {lab=late_tail}
N 1920 -640 1900 -640 {lab=late_tail}
N 1900 -640 1900 -610 {lab=late_tail}
N 760 -200 1780 -200 {lab=clock_late}
N 1780 -200 1780 -580 {lab=clock_late}
N 1780 -580 1860 -580 {lab=clock_late}
N 1800 -990 1940 -990 {lab=high_n}
N 1940 -990 1940 -920 {lab=high_n}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -920 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -800 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 -920 1940 -860 {lab=high_n}
N 1940 -860 1940 -800 {lab=high_n}
N 1980 -890 1980 -860 {lab=high}
N 1980 -860 1980 -830 {lab=high}
N 1980 -920 2000 -920 {lab=VDD}
N 2000 -920 2000 -950 {lab=VDD}
N 2000 -950 1980 -950 {lab=VDD}
N 1980 -950 1980 -970 {lab=VDD}
C {devices/lab_pin.sym} 1980 -970 0 0 {name=l62 sig_type=std_logic lab=VDD}
N 1980 -800 2000 -800 {lab=VSS}
N 2000 -800 2000 -770 {lab=VSS}
N 2000 -770 1980 -770 {lab=VSS}
N 1980 -770 1980 -750 {lab=VSS}
C {devices/lab_pin.sym} 1980 -750 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 1710 -780 1710 -420 {lab=low_n}
N 1710 -420 1940 -420 {lab=low_n}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -480 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -360 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 -480 1940 -420 {lab=low_n}
N 1940 -420 1940 -360 {lab=low_n}
N 1980 -450 1980 -420 {lab=low}
N 1980 -420 1980 -390 {lab=low}
N 1980 -480 2000 -480 {lab=VDD}
N 2000 -480 2000 -510 {lab=VDD}
N 2000 -510 1980 -510 {lab=VDD}
N 1980 -510 1980 -530 {lab=VDD}
C {devices/lab_pin.sym} 1980 -530 0 0 {name=l64 sig_type=std_logic lab=VDD}
N 1980 -360 2000 -360 {lab=VSS}
N 2000 -360 2000 -330 {lab=VSS}
N 2000 -330 1980 -330 {lab=VSS}
N 1980 -330 1980 -310 {lab=VSS}
C {devices/lab_pin.sym} 1980 -310 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1000 0 0 {name=M36 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -780 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -780 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=M40 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=M41 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -380 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -380 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 -1000 2240 -1000 {lab=VDD}
N 2240 -1000 2240 -1030 {lab=VDD}
N 2240 -1030 2220 -1030 {lab=VDD}
N 2220 -1030 2220 -1050 {lab=VDD}
C {devices/lab_pin.sym} 2220 -1050 0 0 {name=l66 sig_type=std_logic lab=VDD}
N 2220 -600 2240 -600 {lab=VDD}
N 2240 -600 2240 -630 {lab=VDD}
N 2240 -630 2220 -630 {lab=VDD}
N 2220 -630 2220 -650 {lab=VDD}
C {devices/lab_pin.sym} 2220 -650 0 0 {name=l67 sig_type=std_logic lab=VDD}
N 2220 -900 2240 -900 {lab=VDD}
C {devices/lab_pin.sym} 2240 -900 0 1 {name=l68 sig_type=std_logic lab=VDD}
N 2220 -500 2240 -500 {lab=VDD}
C {devices/lab_pin.sym} 2240 -500 0 1 {name=l69 sig_type=std_logic lab=VDD}
N 2220 -780 2240 -780 {lab=VSS}
N 2240 -780 2240 -750 {lab=VSS}
N 2240 -750 2220 -750 {lab=VSS}
N 2220 -750 2220 -730 {lab=VSS}
C {devices/lab_pin.sym} 2220 -730 0 0 {name=l70 sig_type=std_logic lab=VSS}
N 2380 -780 2400 -780 {lab=VSS}
N 2400 -780 2400 -750 {lab=VSS}
N 2400 -750 2380 -750 {lab=VSS}
N 2380 -750 2380 -730 {lab=VSS}
C {devices/lab_pin.sym} 2380 -730 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 2220 -380 2240 -380 {lab=VSS}
N 2240 -380 2240 -350 {lab=VSS}
N 2240 -350 2220 -350 {lab=VSS}
N 2220 -350 2220 -330 {lab=VSS}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 2380 -380 2400 -380 {lab=VSS}
N 2400 -380 2400 -350 {lab=VSS}
N 2400 -350 2380 -350 {lab=VSS}
N 2380 -350 2380 -330 {lab=VSS}
C {devices/lab_pin.sym} 2380 -330 0 0 {name=l73 sig_type=std_logic lab=VSS}
N 2220 -970 2220 -930 {lab=qn_stack}
N 2220 -570 2220 -530 {lab=held_stack}
N 1980 -860 2040 -860 {lab=high}
C {devices/capa.sym} 2040 -830 0 0 {name=C_high m=1 value=0.3f}
C {devices/lab_pin.sym} 2040 -800 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2040 -860 0 0 {name=l75 sig_type=std_logic lab=high}
N 2040 -860 2120 -860 {lab=high}
N 2120 -860 2120 -1000 {lab=high}
N 2120 -1000 2180 -1000 {lab=high}
N 2120 -860 2120 -780 {lab=high}
N 2120 -780 2180 -780 {lab=high}
N 1980 -420 2040 -420 {lab=low}
C {devices/capa.sym} 2040 -390 0 0 {name=C_low m=1 value=0.3f}
C {devices/lab_pin.sym} 2040 -360 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2040 -420 0 0 {name=l77 sig_type=std_logic lab=low}
N 2040 -420 2120 -420 {lab=low}
N 2120 -420 2120 -600 {lab=low}
N 2120 -600 2180 -600 {lab=low}
N 2120 -420 2120 -380 {lab=low}
N 2120 -380 2180 -380 {lab=low}
N 2220 -870 2220 -840 {lab=QN}
N 2220 -840 2220 -810 {lab=QN}
N 2220 -840 2380 -840 {lab=QN}
N 2380 -840 2380 -810 {lab=QN}
N 2380 -840 2560 -840 {lab=QN}
C {devices/opin.sym} 2560 -840 0 0 {name=p5 lab=QN}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l78 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2340 -380 0 0 {name=l79 sig_type=std_logic lab=QN}
N 2220 -470 2220 -440 {lab=held}
N 2220 -440 2220 -410 {lab=held}
N 2220 -440 2380 -440 {lab=held}
N 2380 -440 2380 -410 {lab=held}
N 2380 -440 2500 -440 {lab=held}
C {devices/capa.sym} 2500 -410 0 0 {name=C_held m=1 value=0.3f}
C {devices/lab_pin.sym} 2500 -380 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2500 -440 0 0 {name=l81 sig_type=std_logic lab=held}
N 2500 -440 2500 -700 {lab=held}
N 2500 -700 2320 -700 {lab=held}
N 2320 -700 2320 -780 {lab=held}
N 2320 -780 2340 -780 {lab=held}
N 2320 -700 2160 -700 {lab=held}
N 2160 -700 2160 -900 {lab=held}
N 2160 -900 2180 -900 {lab=held}
T {sense amplifier, reset while CK is low} 900 -1200 0 0 0.25 0.25 {}
T {Compares D with its inverse, so the decision sees two steep edges. The master} 900 -1180 0 0 0.25 0.25 {}
T {latch of a transmission-gate flop decides on a node that its closing gate leaves} 900 -1160 0 0 0.25 0.25 {}
T {almost still, which spread the trip by 35 ps over mismatch at ss hot.} 900 -1140 0 0 0.25 0.25 {}
T {1.0/0.15 um input pair:} 900 -560 0 0 0.25 0.25 {}
T {9 mV offset, one sigma} 900 -540 0 0 0.25 0.25 {}
T {bridge and late latch pair} 1480 -1120 0 0 0.25 0.25 {}
T {A D edge inside the evaluation turns off the input that was leading, which left both} 1480 -1100 0 0 0.25 0.25 {}
T {sense nodes near mid-rail until the reset at ss hot. The 0.42/0.5 um bridge keeps a} 1480 -1080 0 0 0.25 0.25 {}
T {path through the other input, and the pair clocked two gates later finishes the} 1480 -1060 0 0 0.25 0.25 {}
T {decision whatever D does by then.} 1480 -1040 0 0 0.25 0.25 {}
T {output inverters} 1940 -280 0 0 0.25 0.25 {}
T {A latch hung on the sense nodes loads them by its own} 1940 -260 0 0 0.25 0.25 {}
T {state and gave a hysteresis of one 16 ps sweep step at} 1940 -240 0 0 0.25 0.25 {}
T {ss hot. Inverters reset with the sense nodes, so every} 1940 -220 0 0 0.25 0.25 {}
T {decision starts from the same load.} 1940 -200 0 0 0.25 0.25 {}
T {NOR latch holds the decision} 2300 -1000 0 0 0.25 0.25 {}
T {through the reset phase} 2300 -980 0 0 0.25 0.25 {}
T {estimated wire loads} 40 0 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF).} 40 40 0 0 0.2 0.2 {}
T {Ports are loaded on the sheet above. Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 60 0 0 0.2 0.2 {}

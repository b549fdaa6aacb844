v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {early_retimer.sch   REF-domain retimer of EARLY} 40 -1060 0 0 0.4 0.4 {}
T {Master-slave flop on a copy of REF. With EN high at a CLK rise, D is taken,} 40 -1000 0 0 0.25 0.25 {}
T {otherwise the flop takes its own state back, so Q holds one sample for eight REF periods.} 40 -980 0 0 0.25 0.25 {}
C {devices/iopin.sym} 80 -940 0 1 {name=p1 lab=VDD}
C {devices/lab_pin.sym} 80 -940 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 80 -910 0 1 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 80 -910 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 60 -860 0 0 {name=p3 lab=D}
C {devices/lab_pin.sym} 60 -860 0 0 {name=l3 sig_type=std_logic lab=D}
C {devices/ipin.sym} 60 -830 0 0 {name=p4 lab=CLK}
C {devices/lab_pin.sym} 60 -830 0 0 {name=l4 sig_type=std_logic lab=CLK}
C {devices/ipin.sym} 60 -800 0 0 {name=p5 lab=EN}
C {devices/lab_pin.sym} 60 -800 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/opin.sym} 260 -860 0 0 {name=p6 lab=Q}
C {devices/lab_pin.sym} 260 -860 0 0 {name=l6 sig_type=std_logic lab=Q}
T {clock} 120 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -630 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -600 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 180 -570 0 1 {name=l9 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -440 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -470 0 1 {name=l11 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 140 -440 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 180 -410 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -440 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {0.84/0.42 um input keeps the load on} 100 -360 0 0 0.2 0.2 {}
T {sclk_div to a third of the divider's} 100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -600 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l16 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 380 -570 0 1 {name=l17 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 -440 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -470 0 1 {name=l19 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 -440 0 0 {name=l20 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 380 -410 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -440 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {0.84/0.42 um drives four} 300 -360 0 0 0.2 0.2 {}
T {transmission gates} 300 -340 0 0 0.2 0.2 {}
T {enable} 520 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l24 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l25 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -440 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l27 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 -410 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -440 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {minimum, two gates} 500 -360 0 0 0.2 0.2 {}
T {on enb} 500 -340 0 0 0.2 0.2 {}
T {input select} 720 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -600 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -630 0 1 {name=l31 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 780 -570 0 1 {name=l33 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 780 -600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -440 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -470 0 1 {name=l35 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l36 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 780 -410 0 1 {name=l37 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 780 -440 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {minimum gates, so D sees} 700 -360 0 0 0.2 0.2 {}
T {the load of one gate} 700 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -630 0 1 {name=l39 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l40 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 980 -570 0 1 {name=l41 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -440 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l43 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l44 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l45 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {minimum, holds dm at} 900 -360 0 0 0.2 0.2 {}
T {the stored state} 900 -340 0 0 0.2 0.2 {}
T {master} 1120 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -630 0 1 {name=l47 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1140 -600 0 0 {name=l48 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1180 -570 0 1 {name=l49 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1180 -600 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -440 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -470 0 1 {name=l51 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1140 -440 0 0 {name=l52 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1180 -410 0 1 {name=l53 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1180 -440 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {minimum, open while} 1100 -360 0 0 0.2 0.2 {}
T {CLK is low} 1100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -600 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -630 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -600 0 0 {name=l56 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1380 -570 0 1 {name=l57 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1380 -600 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -440 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -470 0 1 {name=l59 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1340 -440 0 0 {name=l60 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1380 -410 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -440 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {0.84/0.42 um, equal to the} 1300 -360 0 0 0.2 0.2 {}
T {feedback inverter so that} 1300 -340 0 0 0.2 0.2 {}
T {both nodes regenerate alike} 1300 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l64 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l65 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -440 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -470 0 1 {name=l67 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l68 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -440 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {0.84/0.42 um feedback sets the} 1500 -360 0 0 0.2 0.2 {}
T {master's resolution time constant} 1500 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -600 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -630 0 1 {name=l71 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l72 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1780 -570 0 1 {name=l73 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -440 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -470 0 1 {name=l75 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1740 -440 0 0 {name=l76 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1780 -410 0 1 {name=l77 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1780 -440 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {0.84 um keeps the loop's} 1700 -360 0 0 0.2 0.2 {}
T {series resistance low} 1700 -340 0 0 0.2 0.2 {}
T {slave} 1920 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -630 0 1 {name=l79 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1940 -600 0 0 {name=l80 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1980 -570 0 1 {name=l81 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1980 -600 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -440 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -470 0 1 {name=l83 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1940 -440 0 0 {name=l84 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1980 -410 0 1 {name=l85 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1980 -440 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {minimum, open while} 1900 -360 0 0 0.2 0.2 {}
T {CLK is high} 1900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -630 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 -600 0 0 {name=l88 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2180 -570 0 1 {name=l89 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2180 -600 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -440 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -470 0 1 {name=l91 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2140 -440 0 0 {name=l92 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2180 -410 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -440 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {0.84/0.42 um drives the} 2100 -360 0 0 0.2 0.2 {}
T {hold path and feedback} 2100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -630 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 -600 0 0 {name=l96 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2380 -570 0 1 {name=l97 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2380 -600 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -440 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -470 0 1 {name=l99 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2340 -440 0 0 {name=l100 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2380 -410 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -440 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {minimum keeper} 2300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -600 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -630 0 1 {name=l103 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2540 -600 0 0 {name=l104 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2580 -570 0 1 {name=l105 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2580 -600 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -440 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -470 0 1 {name=l107 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2540 -440 0 0 {name=l108 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2580 -410 0 1 {name=l109 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2580 -440 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {minimum, closes the} 2500 -360 0 0 0.2 0.2 {}
T {slave while CLK is low} 2500 -340 0 0 0.2 0.2 {}
T {output} 2720 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -600 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -630 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 -600 0 0 {name=l112 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2780 -570 0 1 {name=l113 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2780 -600 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -440 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -470 0 1 {name=l115 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2740 -440 0 0 {name=l116 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2780 -410 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -440 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {1.68/0.84 um drives the} 2700 -360 0 0 0.2 0.2 {}
T {route into deskew_ctrl} 2700 -340 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 0 0 0 {name=C_ckb m=1 value=0.3f}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l119 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 160 30 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 280 0 0 0 {name=C_ck m=1 value=0.3f}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l121 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 30 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 0 0 0 {name=C_enb m=1 value=0.3f}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l123 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 400 30 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 520 0 0 0 {name=C_dm m=1 value=0.3f}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l125 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 520 30 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 640 0 0 0 {name=C_m1 m=1 value=0.3f}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l127 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 640 30 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 760 0 0 0 {name=C_m2 m=1 value=0.3f}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l129 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 760 30 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 880 0 0 0 {name=C_mf m=1 value=0.3f}
C {devices/lab_pin.sym} 880 -30 0 1 {name=l131 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 880 30 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1000 0 0 0 {name=C_s1 m=1 value=0.3f}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l133 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1120 0 0 0 {name=C_s2 m=1 value=0.3f}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l135 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 0 0 0 {name=C_sf m=1 value=0.3f}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l137 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {estimated wire loads} 40 60 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF).} 40 100 0 0 0.2 0.2 {}
T {Ports are loaded on the sheet above.} 40 120 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {early_retimer.sch   REF-domain retimer of EARLY} 40 -1160 0 0 0.4 0.4 {}
T {Master-slave flop on a copy of REF. With EN high at a CLK rise, D is taken,} 40 -1100 0 0 0.25 0.25 {}
T {otherwise the flop takes its own state back, so Q holds one sample for eight REF periods.} 40 -1080 0 0 0.25 0.25 {}
C {devices/iopin.sym} 80 -1040 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -1010 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -800 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 60 -80 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} 740 -80 0 0 {name=p5 lab=EN}
C {devices/opin.sym} 2360 -700 0 0 {name=p6 lab=Q}
T {clock} 140 -240 0 0 0.25 0.25 {}
N 60 -80 180 -80 {lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -140 180 -80 {lab=CLK}
N 180 -80 180 -20 {lab=CLK}
N 220 -110 220 -80 {lab=ckb}
N 220 -80 220 -50 {lab=ckb}
N 220 -140 240 -140 {lab=VDD}
N 240 -140 240 -170 {lab=VDD}
N 240 -170 220 -170 {lab=VDD}
N 220 -170 220 -190 {lab=VDD}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 220 -20 240 -20 {lab=VSS}
N 240 -20 240 10 {lab=VSS}
N 240 10 220 10 {lab=VSS}
N 220 10 220 30 {lab=VSS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 220 -80 300 -80 {lab=ckb}
C {devices/lab_wire.sym} 300 -80 0 0 {name=l3 sig_type=std_logic lab=ckb}
N 300 -80 460 -80 {lab=ckb}
T {0.84/0.42 um input keeps the load on} 140 60 0 0 0.2 0.2 {}
T {sclk_div to a third of the divider's} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -140 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -20 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 460 -140 460 -80 {lab=ckb}
N 460 -80 460 -20 {lab=ckb}
N 500 -110 500 -80 {lab=ck}
N 500 -80 500 -50 {lab=ck}
N 500 -140 520 -140 {lab=VDD}
N 520 -140 520 -170 {lab=VDD}
N 520 -170 500 -170 {lab=VDD}
N 500 -170 500 -190 {lab=VDD}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 500 -20 520 -20 {lab=VSS}
N 520 -20 520 10 {lab=VSS}
N 520 10 500 10 {lab=VSS}
N 500 10 500 30 {lab=VSS}
C {devices/lab_pin.sym} 500 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 500 -80 560 -80 {lab=ck}
C {devices/lab_wire.sym} 560 -80 0 0 {name=l6 sig_type=std_logic lab=ck}
N 560 -80 600 -80 {lab=ck}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l7 sig_type=std_logic lab=ck}
T {0.84/0.42 um drives four} 440 60 0 0 0.2 0.2 {}
T {transmission gates} 440 80 0 0 0.2 0.2 {}
T {enable} 740 -240 0 0 0.25 0.25 {}
N 740 -80 860 -80 {lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 880 -140 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -20 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 860 -140 860 -80 {lab=EN}
N 860 -80 860 -20 {lab=EN}
N 900 -110 900 -80 {lab=enb}
N 900 -80 900 -50 {lab=enb}
N 900 -140 920 -140 {lab=VDD}
N 920 -140 920 -170 {lab=VDD}
N 920 -170 900 -170 {lab=VDD}
N 900 -170 900 -190 {lab=VDD}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 900 -20 920 -20 {lab=VSS}
N 920 -20 920 10 {lab=VSS}
N 920 10 900 10 {lab=VSS}
N 900 10 900 30 {lab=VSS}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 900 -80 960 -80 {lab=enb}
C {devices/lab_wire.sym} 960 -80 0 0 {name=l10 sig_type=std_logic lab=enb}
N 960 -80 1000 -80 {lab=enb}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l11 sig_type=std_logic lab=enb}
T {minimum, two gates} 840 60 0 0 0.2 0.2 {}
T {on enb} 840 80 0 0 0.2 0.2 {}
T {input select} 140 -960 0 0 0.25 0.25 {}
N 60 -800 180 -800 {lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 320 -750 2 1 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -750 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 -780 180 -800 {lab=D}
N 340 -780 340 -800 {lab=D}
N 180 -800 340 -800 {lab=D}
N 180 -720 180 -700 {lab=dm}
N 340 -720 340 -700 {lab=dm}
N 180 -700 340 -700 {lab=dm}
N 180 -750 200 -750 {lab=VDD}
C {devices/lab_pin.sym} 200 -750 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 340 -750 360 -750 {lab=VSS}
C {devices/lab_pin.sym} 360 -750 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -750 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l15 sig_type=std_logic lab=EN}
T {minimum gates, so D sees} 100 -660 0 0 0.2 0.2 {}
T {the load of one gate} 100 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -470 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -470 2 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 -500 180 -520 {lab=dm}
N 340 -500 340 -520 {lab=dm}
N 180 -520 340 -520 {lab=dm}
N 180 -440 180 -420 {lab=s2}
N 340 -440 340 -420 {lab=s2}
N 180 -420 340 -420 {lab=s2}
N 180 -470 200 -470 {lab=VDD}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 340 -470 360 -470 {lab=VSS}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -470 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l19 sig_type=std_logic lab=enb}
N 340 -520 380 -520 {lab=dm}
N 380 -520 380 -700 {lab=dm}
N 340 -700 380 -700 {lab=dm}
N 380 -700 400 -700 {lab=dm}
C {devices/lab_wire.sym} 400 -700 0 0 {name=l20 sig_type=std_logic lab=dm}
T {minimum, holds dm at} 150 -390 0 0 0.2 0.2 {}
T {the stored state} 150 -370 0 0 0.2 0.2 {}
T {master} 540 -960 0 0 0.25 0.25 {}
N 400 -700 460 -700 {lab=dm}
N 460 -700 460 -800 {lab=dm}
N 460 -800 580 -800 {lab=dm}
C {sky130_fd_pr/nfet_01v8.sym} 720 -750 2 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -750 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 -780 580 -800 {lab=dm}
N 740 -780 740 -800 {lab=dm}
N 580 -800 740 -800 {lab=dm}
N 580 -720 580 -700 {lab=m1}
N 740 -720 740 -700 {lab=m1}
N 580 -700 740 -700 {lab=m1}
N 580 -750 600 -750 {lab=VDD}
C {devices/lab_pin.sym} 600 -750 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 740 -750 760 -750 {lab=VSS}
C {devices/lab_pin.sym} 760 -750 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -750 0 0 {name=l23 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 700 -750 0 0 {name=l24 sig_type=std_logic lab=ckb}
T {minimum, open while} 500 -660 0 0 0.2 0.2 {}
T {CLK is low} 500 -640 0 0 0.2 0.2 {}
N 740 -700 760 -700 {lab=m1}
N 760 -700 800 -700 {lab=m1}
C {devices/lab_wire.sym} 800 -700 0 0 {name=l25 sig_type=std_logic lab=m1}
N 800 -700 880 -700 {lab=m1}
C {sky130_fd_pr/pfet_01v8.sym} 900 -760 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -640 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 -760 880 -700 {lab=m1}
N 880 -700 880 -640 {lab=m1}
N 920 -730 920 -700 {lab=m2}
N 920 -700 920 -670 {lab=m2}
N 920 -760 940 -760 {lab=VDD}
N 940 -760 940 -790 {lab=VDD}
N 940 -790 920 -790 {lab=VDD}
N 920 -790 920 -810 {lab=VDD}
C {devices/lab_pin.sym} 920 -810 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 920 -640 940 -640 {lab=VSS}
N 940 -640 940 -610 {lab=VSS}
N 940 -610 920 -610 {lab=VSS}
N 920 -610 920 -590 {lab=VSS}
C {devices/lab_pin.sym} 920 -590 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {0.84/0.42 um, equal to the} 860 -900 0 0 0.2 0.2 {}
T {feedback inverter so that} 860 -880 0 0 0.2 0.2 {}
T {both nodes regenerate alike} 860 -860 0 0 0.2 0.2 {}
N 920 -700 1000 -700 {lab=m2}
C {devices/lab_wire.sym} 1000 -700 0 0 {name=l28 sig_type=std_logic lab=m2}
N 1000 -700 1300 -700 {lab=m2}
N 1300 -700 1300 -500 {lab=m2}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -500 0 1 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -380 0 1 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 -500 1300 -440 {lab=m2}
N 1300 -440 1300 -380 {lab=m2}
N 1260 -470 1260 -440 {lab=mf}
N 1260 -440 1260 -410 {lab=mf}
N 1260 -500 1240 -500 {lab=VDD}
N 1240 -500 1240 -530 {lab=VDD}
N 1240 -530 1260 -530 {lab=VDD}
N 1260 -530 1260 -550 {lab=VDD}
C {devices/lab_pin.sym} 1260 -550 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1260 -380 1240 -380 {lab=VSS}
N 1240 -380 1240 -350 {lab=VSS}
N 1240 -350 1260 -350 {lab=VSS}
N 1260 -350 1260 -330 {lab=VSS}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {0.84/0.42 um feedback sets the} 1040 -620 0 0 0.2 0.2 {}
T {master's resolution time constant} 1040 -600 0 0 0.2 0.2 {}
N 1260 -440 1120 -440 {lab=mf}
C {devices/lab_wire.sym} 1120 -440 0 0 {name=l31 sig_type=std_logic lab=mf}
N 1120 -440 1000 -440 {lab=mf}
C {sky130_fd_pr/nfet_01v8.sym} 980 -390 2 1 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -390 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 840 -420 840 -440 {lab=mf}
N 1000 -420 1000 -440 {lab=mf}
N 840 -440 1000 -440 {lab=mf}
N 840 -360 840 -340 {lab=m1}
N 1000 -360 1000 -340 {lab=m1}
N 840 -340 1000 -340 {lab=m1}
N 840 -390 860 -390 {lab=VDD}
C {devices/lab_pin.sym} 860 -390 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 1000 -390 1020 -390 {lab=VSS}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -390 0 0 {name=l34 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 960 -390 0 0 {name=l35 sig_type=std_logic lab=ck}
T {0.84 um keeps the loop's} 800 -530 0 0 0.2 0.2 {}
T {series resistance low} 800 -510 0 0 0.2 0.2 {}
N 840 -340 760 -340 {lab=m1}
N 760 -340 760 -700 {lab=m1}
T {slave} 1340 -960 0 0 0.25 0.25 {}
N 1300 -700 1300 -800 {lab=m2}
N 1300 -800 1380 -800 {lab=m2}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -750 2 1 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -750 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1380 -780 1380 -800 {lab=m2}
N 1540 -780 1540 -800 {lab=m2}
N 1380 -800 1540 -800 {lab=m2}
N 1380 -720 1380 -700 {lab=s1}
N 1540 -720 1540 -700 {lab=s1}
N 1380 -700 1540 -700 {lab=s1}
N 1380 -750 1400 -750 {lab=VDD}
C {devices/lab_pin.sym} 1400 -750 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 1540 -750 1560 -750 {lab=VSS}
C {devices/lab_pin.sym} 1560 -750 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -750 0 0 {name=l38 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1500 -750 0 0 {name=l39 sig_type=std_logic lab=ck}
T {minimum, open while} 1340 -660 0 0 0.2 0.2 {}
T {CLK is high} 1340 -640 0 0 0.2 0.2 {}
N 1540 -700 1560 -700 {lab=s1}
N 1560 -700 1610 -700 {lab=s1}
C {devices/lab_wire.sym} 1610 -700 0 0 {name=l40 sig_type=std_logic lab=s1}
N 1610 -700 1660 -700 {lab=s1}
N 1660 -700 1700 -700 {lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -760 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -640 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 -760 1700 -700 {lab=s1}
N 1700 -700 1700 -640 {lab=s1}
N 1740 -730 1740 -700 {lab=s2}
N 1740 -700 1740 -670 {lab=s2}
N 1740 -760 1760 -760 {lab=VDD}
N 1760 -760 1760 -790 {lab=VDD}
N 1760 -790 1740 -790 {lab=VDD}
N 1740 -790 1740 -810 {lab=VDD}
C {devices/lab_pin.sym} 1740 -810 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 1740 -640 1760 -640 {lab=VSS}
N 1760 -640 1760 -610 {lab=VSS}
N 1760 -610 1740 -610 {lab=VSS}
N 1740 -610 1740 -590 {lab=VSS}
C {devices/lab_pin.sym} 1740 -590 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {0.84/0.42 um drives the} 1680 -880 0 0 0.2 0.2 {}
T {hold path and feedback} 1680 -860 0 0 0.2 0.2 {}
N 1740 -700 1800 -700 {lab=s2}
C {devices/lab_wire.sym} 1800 -700 0 0 {name=l43 sig_type=std_logic lab=s2}
N 1800 -700 2120 -700 {lab=s2}
N 2120 -700 2120 -500 {lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 1 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -380 0 1 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 -500 2120 -440 {lab=s2}
N 2120 -440 2120 -380 {lab=s2}
N 2080 -470 2080 -440 {lab=sf}
N 2080 -440 2080 -410 {lab=sf}
N 2080 -500 2060 -500 {lab=VDD}
N 2060 -500 2060 -530 {lab=VDD}
N 2060 -530 2080 -530 {lab=VDD}
N 2080 -530 2080 -550 {lab=VDD}
C {devices/lab_pin.sym} 2080 -550 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 2080 -380 2060 -380 {lab=VSS}
N 2060 -380 2060 -350 {lab=VSS}
N 2060 -350 2080 -350 {lab=VSS}
N 2080 -350 2080 -330 {lab=VSS}
C {devices/lab_pin.sym} 2080 -330 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {minimum keeper} 2140 -460 0 0 0.2 0.2 {}
N 2080 -440 1940 -440 {lab=sf}
C {devices/lab_wire.sym} 1940 -440 0 0 {name=l46 sig_type=std_logic lab=sf}
N 1940 -440 1800 -440 {lab=sf}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -390 2 1 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -390 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1640 -420 1640 -440 {lab=sf}
N 1800 -420 1800 -440 {lab=sf}
N 1640 -440 1800 -440 {lab=sf}
N 1640 -360 1640 -340 {lab=s1}
N 1800 -360 1800 -340 {lab=s1}
N 1640 -340 1800 -340 {lab=s1}
N 1640 -390 1660 -390 {lab=VDD}
C {devices/lab_pin.sym} 1660 -390 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1800 -390 1820 -390 {lab=VSS}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -390 0 0 {name=l49 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1760 -390 0 0 {name=l50 sig_type=std_logic lab=ckb}
T {minimum, closes the} 1600 -530 0 0 0.2 0.2 {}
T {slave while CLK is low} 1600 -510 0 0 0.2 0.2 {}
N 1640 -340 1560 -340 {lab=s1}
N 1560 -340 1560 -700 {lab=s1}
N 2120 -380 2120 -280 {lab=s2}
N 2120 -280 120 -280 {lab=s2}
N 120 -280 120 -420 {lab=s2}
N 120 -420 180 -420 {lab=s2}
T {output} 2220 -960 0 0 0.25 0.25 {}
N 1660 -700 1660 -900 {lab=s1}
N 1660 -900 2200 -900 {lab=s1}
N 2200 -900 2200 -700 {lab=s1}
N 2200 -700 2240 -700 {lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -760 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -640 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2240 -760 2240 -700 {lab=s1}
N 2240 -700 2240 -640 {lab=s1}
N 2280 -730 2280 -700 {lab=Q}
N 2280 -700 2280 -670 {lab=Q}
N 2280 -760 2300 -760 {lab=VDD}
N 2300 -760 2300 -790 {lab=VDD}
N 2300 -790 2280 -790 {lab=VDD}
N 2280 -790 2280 -810 {lab=VDD}
C {devices/lab_pin.sym} 2280 -810 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 2280 -640 2300 -640 {lab=VSS}
N 2300 -640 2300 -610 {lab=VSS}
N 2300 -610 2280 -610 {lab=VSS}
N 2280 -610 2280 -590 {lab=VSS}
C {devices/lab_pin.sym} 2280 -590 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 2280 -700 2360 -700 {lab=Q}
T {1.68/0.84 um drives the} 2220 -560 0 0 0.2 0.2 {}
T {route into deskew_ctrl} 2220 -540 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -50 0 0 {name=C_ckb m=1 value=0.3f}
C {devices/lab_pin.sym} 300 -20 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 560 -50 0 0 {name=C_ck m=1 value=0.3f}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 -50 0 0 {name=C_enb m=1 value=0.3f}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 -670 0 0 {name=C_dm m=1 value=0.3f}
C {devices/lab_pin.sym} 400 -640 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 -670 0 0 {name=C_m1 m=1 value=0.3f}
C {devices/lab_pin.sym} 800 -640 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1000 -670 0 0 {name=C_m2 m=1 value=0.3f}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1120 -410 0 0 {name=C_mf m=1 value=0.3f}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1610 -670 0 0 {name=C_s1 m=1 value=0.3f}
C {devices/lab_pin.sym} 1610 -640 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 -670 0 0 {name=C_s2 m=1 value=0.3f}
C {devices/lab_pin.sym} 1800 -640 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1940 -410 0 0 {name=C_sf m=1 value=0.3f}
C {devices/lab_pin.sym} 1940 -380 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {estimated wire loads} 40 160 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF).} 40 200 0 0 0.2 0.2 {}
T {Ports are loaded on the sheet above.} 40 220 0 0 0.2 0.2 {}

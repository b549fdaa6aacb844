v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector_flop.sch   resolving flop of the phase detector} 40 -1060 0 0 0.4 0.4 {}
T {D is sampled five gate delays after CLK rises, and Q holds that sample until the next one.} 40 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} 80 -940 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -910 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -800 0 0 {name=p3 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 160 -750 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -750 2 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -780 180 -800 {lab=D}
N 340 -780 340 -800 {lab=D}
N 180 -800 340 -800 {lab=D}
N 180 -720 180 -700 {lab=m1}
N 340 -720 340 -700 {lab=m1}
N 180 -700 340 -700 {lab=m1}
N 180 -750 200 -750 {lab=VDD}
C {devices/lab_pin.sym} 200 -750 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 340 -750 360 -750 {lab=VSS}
C {devices/lab_pin.sym} 360 -750 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -750 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l4 sig_type=std_logic lab=ck}
N 60 -800 180 -800 {lab=D}
N 340 -700 360 -700 {lab=m1}
N 360 -700 400 -700 {lab=m1}
C {devices/capa.sym} 400 -670 0 0 {name=C_m1 m=1 value=0.3f}
C {devices/lab_pin.sym} 400 -640 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 -700 0 0 {name=l6 sig_type=std_logic lab=m1}
C {sky130_fd_pr/pfet_01v8.sym} 500 -760 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -640 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 -760 480 -700 {lab=m1}
N 480 -700 480 -640 {lab=m1}
N 520 -730 520 -700 {lab=m2}
N 520 -700 520 -670 {lab=m2}
N 520 -760 540 -760 {lab=VDD}
N 540 -760 540 -790 {lab=VDD}
N 540 -790 520 -790 {lab=VDD}
N 520 -790 520 -810 {lab=VDD}
C {devices/lab_pin.sym} 520 -810 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 520 -640 540 -640 {lab=VSS}
N 540 -640 540 -610 {lab=VSS}
N 540 -610 520 -610 {lab=VSS}
N 520 -610 520 -590 {lab=VSS}
C {devices/lab_pin.sym} 520 -590 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 400 -700 480 -700 {lab=m1}
N 520 -700 600 -700 {lab=m2}
C {devices/capa.sym} 600 -670 0 0 {name=C_m2 m=1 value=0.3f}
C {devices/lab_pin.sym} 600 -640 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 600 -700 0 0 {name=l10 sig_type=std_logic lab=m2}
N 600 -700 900 -700 {lab=m2}
N 900 -700 900 -500 {lab=m2}
C {sky130_fd_pr/pfet_01v8.sym} 880 -500 0 1 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -380 0 1 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -500 900 -440 {lab=m2}
N 900 -440 900 -380 {lab=m2}
N 860 -470 860 -440 {lab=mf}
N 860 -440 860 -410 {lab=mf}
N 860 -500 840 -500 {lab=VDD}
N 840 -500 840 -530 {lab=VDD}
N 840 -530 860 -530 {lab=VDD}
N 860 -530 860 -550 {lab=VDD}
C {devices/lab_pin.sym} 860 -550 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 860 -380 840 -380 {lab=VSS}
N 840 -380 840 -350 {lab=VSS}
N 840 -350 860 -350 {lab=VSS}
N 860 -350 860 -330 {lab=VSS}
C {devices/lab_pin.sym} 860 -330 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -390 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -390 2 1 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 -420 440 -440 {lab=mf}
N 600 -420 600 -440 {lab=mf}
N 440 -440 600 -440 {lab=mf}
N 440 -360 440 -340 {lab=m1}
N 600 -360 600 -340 {lab=m1}
N 440 -340 600 -340 {lab=m1}
N 440 -390 460 -390 {lab=VDD}
C {devices/lab_pin.sym} 460 -390 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 600 -390 620 -390 {lab=VSS}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l15 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 560 -390 0 0 {name=l16 sig_type=std_logic lab=ckb}
N 860 -440 720 -440 {lab=mf}
C {devices/capa.sym} 720 -410 0 0 {name=C_mf m=1 value=0.3f}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 720 -440 0 0 {name=l18 sig_type=std_logic lab=mf}
N 720 -440 600 -440 {lab=mf}
N 440 -340 360 -340 {lab=m1}
N 360 -340 360 -700 {lab=m1}
C {sky130_fd_pr/pfet_01v8.sym} 960 -750 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -750 2 1 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 -780 980 -800 {lab=m2}
N 1140 -780 1140 -800 {lab=m2}
N 980 -800 1140 -800 {lab=m2}
N 980 -720 980 -700 {lab=s1}
N 1140 -720 1140 -700 {lab=s1}
N 980 -700 1140 -700 {lab=s1}
N 980 -750 1000 -750 {lab=VDD}
C {devices/lab_pin.sym} 1000 -750 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1140 -750 1160 -750 {lab=VSS}
C {devices/lab_pin.sym} 1160 -750 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -750 0 0 {name=l21 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1100 -750 0 0 {name=l22 sig_type=std_logic lab=ckb}
N 900 -700 900 -800 {lab=m2}
N 900 -800 980 -800 {lab=m2}
N 1140 -700 1160 -700 {lab=s1}
N 1160 -700 1210 -700 {lab=s1}
C {devices/capa.sym} 1210 -670 0 0 {name=C_s1 m=1 value=0.3f}
C {devices/lab_pin.sym} 1210 -640 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1210 -700 0 0 {name=l24 sig_type=std_logic lab=s1}
N 1210 -700 1260 -700 {lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -760 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -640 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 -760 1300 -700 {lab=s1}
N 1300 -700 1300 -640 {lab=s1}
N 1340 -730 1340 -700 {lab=s2}
N 1340 -700 1340 -670 {lab=s2}
N 1340 -760 1360 -760 {lab=VDD}
N 1360 -760 1360 -790 {lab=VDD}
N 1360 -790 1340 -790 {lab=VDD}
N 1340 -790 1340 -810 {lab=VDD}
C {devices/lab_pin.sym} 1340 -810 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 1340 -640 1360 -640 {lab=VSS}
N 1360 -640 1360 -610 {lab=VSS}
N 1360 -610 1340 -610 {lab=VSS}
N 1340 -610 1340 -590 {lab=VSS}
C {devices/lab_pin.sym} 1340 -590 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 1260 -700 1300 -700 {lab=s1}
N 1340 -700 1400 -700 {lab=s2}
C {devices/capa.sym} 1400 -670 0 0 {name=C_s2 m=1 value=0.3f}
C {devices/lab_pin.sym} 1400 -640 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1400 -700 0 0 {name=l28 sig_type=std_logic lab=s2}
N 1400 -700 1720 -700 {lab=s2}
N 1720 -700 1720 -500 {lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 1 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -380 0 1 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 -500 1720 -440 {lab=s2}
N 1720 -440 1720 -380 {lab=s2}
N 1680 -470 1680 -440 {lab=sf}
N 1680 -440 1680 -410 {lab=sf}
N 1680 -500 1660 -500 {lab=VDD}
N 1660 -500 1660 -530 {lab=VDD}
N 1660 -530 1680 -530 {lab=VDD}
N 1680 -530 1680 -550 {lab=VDD}
C {devices/lab_pin.sym} 1680 -550 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1680 -380 1660 -380 {lab=VSS}
N 1660 -380 1660 -350 {lab=VSS}
N 1660 -350 1680 -350 {lab=VSS}
N 1680 -350 1680 -330 {lab=VSS}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -390 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -390 2 1 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 -420 1240 -440 {lab=sf}
N 1400 -420 1400 -440 {lab=sf}
N 1240 -440 1400 -440 {lab=sf}
N 1240 -360 1240 -340 {lab=s1}
N 1400 -360 1400 -340 {lab=s1}
N 1240 -340 1400 -340 {lab=s1}
N 1240 -390 1260 -390 {lab=VDD}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1400 -390 1420 -390 {lab=VSS}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -390 0 0 {name=l33 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1360 -390 0 0 {name=l34 sig_type=std_logic lab=ck}
N 1680 -440 1540 -440 {lab=sf}
C {devices/capa.sym} 1540 -410 0 0 {name=C_sf m=1 value=0.3f}
C {devices/lab_pin.sym} 1540 -380 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1540 -440 0 0 {name=l36 sig_type=std_logic lab=sf}
N 1540 -440 1400 -440 {lab=sf}
N 1240 -340 1160 -340 {lab=s1}
N 1160 -340 1160 -700 {lab=s1}
N 1260 -700 1260 -900 {lab=s1}
N 1260 -900 1800 -900 {lab=s1}
N 1800 -900 1800 -700 {lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -760 0 0 {name=M29 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -640 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1840 -760 1840 -700 {lab=s1}
N 1840 -700 1840 -640 {lab=s1}
N 1880 -730 1880 -700 {lab=Q}
N 1880 -700 1880 -670 {lab=Q}
N 1880 -760 1900 -760 {lab=VDD}
N 1900 -760 1900 -790 {lab=VDD}
N 1900 -790 1880 -790 {lab=VDD}
N 1880 -790 1880 -810 {lab=VDD}
C {devices/lab_pin.sym} 1880 -810 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 1880 -640 1900 -640 {lab=VSS}
N 1900 -640 1900 -610 {lab=VSS}
N 1900 -610 1880 -610 {lab=VSS}
N 1880 -610 1880 -590 {lab=VSS}
C {devices/lab_pin.sym} 1880 -590 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 1800 -700 1840 -700 {lab=s1}
N 1880 -700 1960 -700 {lab=Q}
C {devices/opin.sym} 1960 -700 0 0 {name=p4 lab=Q}
C {devices/ipin.sym} 60 -160 0 0 {name=p5 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -220 180 -160 {lab=CLK}
N 180 -160 180 -100 {lab=CLK}
N 220 -190 220 -160 {lab=d1}
N 220 -160 220 -130 {lab=d1}
N 220 -220 240 -220 {lab=VDD}
N 240 -220 240 -250 {lab=VDD}
N 240 -250 220 -250 {lab=VDD}
N 220 -250 220 -270 {lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 220 -100 240 -100 {lab=VSS}
N 240 -100 240 -70 {lab=VSS}
N 240 -70 220 -70 {lab=VSS}
N 220 -70 220 -50 {lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 60 -160 180 -160 {lab=CLK}
N 220 -160 280 -160 {lab=d1}
C {devices/capa.sym} 280 -130 0 0 {name=C_d1 m=1 value=0.3f}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 220 -160 0 0 {name=l42 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} 360 -220 0 0 {name=M3 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=M4 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 -220 340 -160 {lab=d1}
N 340 -160 340 -100 {lab=d1}
N 380 -190 380 -160 {lab=d2}
N 380 -160 380 -130 {lab=d2}
N 380 -220 400 -220 {lab=VDD}
N 400 -220 400 -250 {lab=VDD}
N 400 -250 380 -250 {lab=VDD}
N 380 -250 380 -270 {lab=VDD}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 380 -100 400 -100 {lab=VSS}
N 400 -100 400 -70 {lab=VSS}
N 400 -70 380 -70 {lab=VSS}
N 380 -70 380 -50 {lab=VSS}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 280 -160 340 -160 {lab=d1}
N 380 -160 440 -160 {lab=d2}
C {devices/capa.sym} 440 -130 0 0 {name=C_d2 m=1 value=0.3f}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 380 -160 0 0 {name=l46 sig_type=std_logic lab=d2}
C {sky130_fd_pr/pfet_01v8.sym} 520 -220 0 0 {name=M5 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=M6 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -220 500 -160 {lab=d2}
N 500 -160 500 -100 {lab=d2}
N 540 -190 540 -160 {lab=d3}
N 540 -160 540 -130 {lab=d3}
N 540 -220 560 -220 {lab=VDD}
N 560 -220 560 -250 {lab=VDD}
N 560 -250 540 -250 {lab=VDD}
N 540 -250 540 -270 {lab=VDD}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 540 -100 560 -100 {lab=VSS}
N 560 -100 560 -70 {lab=VSS}
N 560 -70 540 -70 {lab=VSS}
N 540 -70 540 -50 {lab=VSS}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 440 -160 500 -160 {lab=d2}
N 540 -160 600 -160 {lab=d3}
C {devices/capa.sym} 600 -130 0 0 {name=C_d3 m=1 value=0.3f}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 540 -160 0 0 {name=l50 sig_type=std_logic lab=d3}
C {sky130_fd_pr/pfet_01v8.sym} 680 -220 0 0 {name=M7 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=M8 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 -220 660 -160 {lab=d3}
N 660 -160 660 -100 {lab=d3}
N 700 -190 700 -160 {lab=d4}
N 700 -160 700 -130 {lab=d4}
N 700 -220 720 -220 {lab=VDD}
N 720 -220 720 -250 {lab=VDD}
N 720 -250 700 -250 {lab=VDD}
N 700 -250 700 -270 {lab=VDD}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 700 -100 720 -100 {lab=VSS}
N 720 -100 720 -70 {lab=VSS}
N 720 -70 700 -70 {lab=VSS}
N 700 -70 700 -50 {lab=VSS}
C {devices/lab_pin.sym} 700 -50 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 600 -160 660 -160 {lab=d3}
N 700 -160 760 -160 {lab=d4}
C {devices/capa.sym} 760 -130 0 0 {name=C_d4 m=1 value=0.3f}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 -160 0 0 {name=l54 sig_type=std_logic lab=d4}
C {sky130_fd_pr/pfet_01v8.sym} 840 -220 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -220 820 -160 {lab=d4}
N 820 -160 820 -100 {lab=d4}
N 860 -190 860 -160 {lab=ck}
N 860 -160 860 -130 {lab=ck}
N 860 -220 880 -220 {lab=VDD}
N 880 -220 880 -250 {lab=VDD}
N 880 -250 860 -250 {lab=VDD}
N 860 -250 860 -270 {lab=VDD}
C {devices/lab_pin.sym} 860 -270 0 0 {name=l55 sig_type=std_logic lab=VDD}
N 860 -100 880 -100 {lab=VSS}
N 880 -100 880 -70 {lab=VSS}
N 880 -70 860 -70 {lab=VSS}
N 860 -70 860 -50 {lab=VSS}
C {devices/lab_pin.sym} 860 -50 0 0 {name=l56 sig_type=std_logic lab=VSS}
N 760 -160 820 -160 {lab=d4}
N 860 -160 920 -160 {lab=ck}
C {devices/capa.sym} 920 -130 0 0 {name=C_ck m=1 value=0.3f}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 860 -160 0 0 {name=l58 sig_type=std_logic lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -220 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 -220 980 -160 {lab=ck}
N 980 -160 980 -100 {lab=ck}
N 1020 -190 1020 -160 {lab=ckb}
N 1020 -160 1020 -130 {lab=ckb}
N 1020 -220 1040 -220 {lab=VDD}
N 1040 -220 1040 -250 {lab=VDD}
N 1040 -250 1020 -250 {lab=VDD}
N 1020 -250 1020 -270 {lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 1020 -100 1040 -100 {lab=VSS}
N 1040 -100 1040 -70 {lab=VSS}
N 1040 -70 1020 -70 {lab=VSS}
N 1020 -70 1020 -50 {lab=VSS}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 920 -160 980 -160 {lab=ck}
N 1020 -160 1080 -160 {lab=ckb}
C {devices/capa.sym} 1080 -130 0 0 {name=C_ckb m=1 value=0.3f}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1020 -160 0 0 {name=l62 sig_type=std_logic lab=ckb}
N 1080 -160 1120 -160 {lab=ckb}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l63 sig_type=std_logic lab=ckb}
T {0.42 um first inverter keeps the CLK load small} 140 -40 0 0 0.25 0.25 {}
T {L=0.3 um inverters set the sampling delay past the mutex and filter} 300 -20 0 0 0.25 0.25 {}
T {estimated wire loads} 40 60 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF).} 40 100 0 0 0.2 0.2 {}
T {Ports are loaded on the sheet above.} 40 120 0 0 0.2 0.2 {}

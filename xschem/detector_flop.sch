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
C {devices/ipin.sym} 60 -700 0 0 {name=p3 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 200 -750 3 1 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -650 1 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 170 -730 170 -700 {lab=D}
N 170 -700 170 -670 {lab=D}
N 230 -730 230 -700 {lab=m1}
N 230 -700 230 -670 {lab=m1}
C {devices/lab_pin.sym} 200 -730 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -670 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l4 sig_type=std_logic lab=ck}
N 60 -700 170 -700 {lab=D}
N 230 -700 250 -700 {lab=m1}
C {devices/capa.sym} 250 -670 0 0 {name=C_m1 m=1 value=0.3f}
C {devices/lab_pin.sym} 250 -640 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 280 -700 0 0 {name=l6 sig_type=std_logic lab=m1}
N 250 -700 280 -700 {lab=m1}
C {sky130_fd_pr/pfet_01v8.sym} 360 -760 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -640 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 -760 340 -700 {lab=m1}
N 340 -700 340 -640 {lab=m1}
N 380 -730 380 -700 {lab=m2}
N 380 -700 380 -670 {lab=m2}
N 380 -760 400 -760 {lab=VDD}
N 400 -760 400 -790 {lab=VDD}
N 400 -790 380 -790 {lab=VDD}
N 380 -790 380 -810 {lab=VDD}
C {devices/lab_pin.sym} 380 -810 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 380 -640 400 -640 {lab=VSS}
N 400 -640 400 -610 {lab=VSS}
N 400 -610 380 -610 {lab=VSS}
N 380 -610 380 -590 {lab=VSS}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 280 -700 340 -700 {lab=m1}
N 380 -700 430 -700 {lab=m2}
C {devices/capa.sym} 430 -670 0 0 {name=C_m2 m=1 value=0.3f}
C {devices/lab_pin.sym} 430 -640 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 430 -700 480 -700 {lab=m2}
C {devices/lab_wire.sym} 480 -700 0 0 {name=l10 sig_type=std_logic lab=m2}
N 480 -700 480 -500 {lab=m2}
C {sky130_fd_pr/pfet_01v8.sym} 460 -500 0 1 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -380 0 1 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 -500 480 -440 {lab=m2}
N 480 -440 480 -380 {lab=m2}
N 440 -470 440 -440 {lab=mf}
N 440 -440 440 -410 {lab=mf}
N 440 -500 420 -500 {lab=VDD}
N 420 -500 420 -530 {lab=VDD}
N 420 -530 440 -530 {lab=VDD}
N 440 -530 440 -550 {lab=VDD}
C {devices/lab_pin.sym} 440 -550 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 440 -380 420 -380 {lab=VSS}
N 420 -380 420 -350 {lab=VSS}
N 420 -350 440 -350 {lab=VSS}
N 440 -350 440 -330 {lab=VSS}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 310 -490 1 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 310 -390 3 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 -470 280 -440 {lab=m1}
N 280 -440 280 -410 {lab=m1}
N 340 -470 340 -440 {lab=mf}
N 340 -440 340 -410 {lab=mf}
C {devices/lab_pin.sym} 310 -470 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 310 -410 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 310 -510 0 0 {name=l15 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 310 -370 0 0 {name=l16 sig_type=std_logic lab=ckb}
N 440 -440 400 -440 {lab=mf}
C {devices/capa.sym} 400 -410 0 0 {name=C_mf m=1 value=0.3f}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 -440 0 0 {name=l18 sig_type=std_logic lab=mf}
N 400 -440 340 -440 {lab=mf}
N 280 -470 280 -700 {lab=m1}
C {sky130_fd_pr/pfet_01v8.sym} 560 -750 3 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -650 1 1 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 530 -730 530 -700 {lab=m2}
N 530 -700 530 -670 {lab=m2}
N 590 -730 590 -700 {lab=s1}
N 590 -700 590 -670 {lab=s1}
C {devices/lab_pin.sym} 560 -730 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -670 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -770 0 0 {name=l21 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 560 -630 0 0 {name=l22 sig_type=std_logic lab=ckb}
N 480 -700 530 -700 {lab=m2}
N 590 -700 640 -700 {lab=s1}
C {devices/lab_wire.sym} 640 -700 0 0 {name=l23 sig_type=std_logic lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 720 -760 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -640 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 -760 700 -700 {lab=s1}
N 700 -700 700 -640 {lab=s1}
N 740 -730 740 -700 {lab=s2}
N 740 -700 740 -670 {lab=s2}
N 740 -760 760 -760 {lab=VDD}
N 760 -760 760 -790 {lab=VDD}
N 760 -790 740 -790 {lab=VDD}
N 740 -790 740 -810 {lab=VDD}
C {devices/lab_pin.sym} 740 -810 0 0 {name=l24 sig_type=std_logic lab=VDD}
N 740 -640 760 -640 {lab=VSS}
N 760 -640 760 -610 {lab=VSS}
N 760 -610 740 -610 {lab=VSS}
N 740 -610 740 -590 {lab=VSS}
C {devices/lab_pin.sym} 740 -590 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 640 -700 700 -700 {lab=s1}
N 740 -700 790 -700 {lab=s2}
C {devices/capa.sym} 790 -670 0 0 {name=C_s2 m=1 value=0.3f}
C {devices/lab_pin.sym} 790 -640 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 790 -700 0 0 {name=l27 sig_type=std_logic lab=s2}
N 790 -700 840 -700 {lab=s2}
N 840 -700 840 -500 {lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 820 -500 0 1 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -380 0 1 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 840 -500 840 -440 {lab=s2}
N 840 -440 840 -380 {lab=s2}
N 800 -470 800 -440 {lab=sf}
N 800 -440 800 -410 {lab=sf}
N 800 -500 780 -500 {lab=VDD}
N 780 -500 780 -530 {lab=VDD}
N 780 -530 800 -530 {lab=VDD}
N 800 -530 800 -550 {lab=VDD}
C {devices/lab_pin.sym} 800 -550 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 800 -380 780 -380 {lab=VSS}
N 780 -380 780 -350 {lab=VSS}
N 780 -350 800 -350 {lab=VSS}
N 800 -350 800 -330 {lab=VSS}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 670 -490 1 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 670 -390 3 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 640 -470 640 -440 {lab=s1}
N 640 -440 640 -410 {lab=s1}
N 700 -470 700 -440 {lab=sf}
N 700 -440 700 -410 {lab=sf}
C {devices/lab_pin.sym} 670 -470 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 -410 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 -510 0 0 {name=l32 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 670 -370 0 0 {name=l33 sig_type=std_logic lab=ck}
N 800 -440 760 -440 {lab=sf}
C {devices/capa.sym} 760 -410 0 0 {name=C_sf m=1 value=0.3f}
C {devices/lab_pin.sym} 760 -380 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 760 -440 0 0 {name=l35 sig_type=std_logic lab=sf}
N 760 -440 700 -440 {lab=sf}
N 640 -470 640 -700 {lab=s1}
N 640 -700 640 -860 {lab=s1}
N 640 -860 800 -860 {lab=s1}
C {devices/capa.sym} 800 -830 0 0 {name=C_s1 m=1 value=0.3f}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 800 -860 940 -860 {lab=s1}
N 940 -860 940 -700 {lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -760 0 0 {name=M29 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -640 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 -760 980 -700 {lab=s1}
N 980 -700 980 -640 {lab=s1}
N 1020 -730 1020 -700 {lab=Q}
N 1020 -700 1020 -670 {lab=Q}
N 1020 -760 1040 -760 {lab=VDD}
N 1040 -760 1040 -790 {lab=VDD}
N 1040 -790 1020 -790 {lab=VDD}
N 1020 -790 1020 -810 {lab=VDD}
C {devices/lab_pin.sym} 1020 -810 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 1020 -640 1040 -640 {lab=VSS}
N 1040 -640 1040 -610 {lab=VSS}
N 1040 -610 1020 -610 {lab=VSS}
N 1020 -610 1020 -590 {lab=VSS}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 940 -700 980 -700 {lab=s1}
N 1020 -700 1100 -700 {lab=Q}
C {devices/opin.sym} 1100 -700 0 0 {name=p4 lab=Q}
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
C {devices/lab_pin.sym} 280 -100 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 280 -160 0 0 {name=l42 sig_type=std_logic lab=d1}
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
C {devices/lab_pin.sym} 440 -100 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 440 -160 0 0 {name=l46 sig_type=std_logic lab=d2}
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
C {devices/lab_pin.sym} 600 -100 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 600 -160 0 0 {name=l50 sig_type=std_logic lab=d3}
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
C {devices/lab_pin.sym} 760 -100 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 760 -160 0 0 {name=l54 sig_type=std_logic lab=d4}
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
C {devices/lab_pin.sym} 920 -100 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 920 -160 0 0 {name=l58 sig_type=std_logic lab=ck}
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
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1080 -160 0 0 {name=l62 sig_type=std_logic lab=ckb}
N 1080 -160 1120 -160 {lab=ckb}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l63 sig_type=std_logic lab=ckb}
T {0.42 um first inverter keeps the CLK load small} 140 -40 0 0 0.25 0.25 {}
T {L=0.3 um inverters set the sampling delay past the mutex and filter} 300 -20 0 0 0.25 0.25 {}
T {estimated wire loads} 40 60 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF).} 40 100 0 0 0.2 0.2 {}
T {Ports are loaded on the sheet above.} 40 120 0 0 0.2 0.2 {}

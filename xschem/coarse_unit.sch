v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_unit.sch   glitch-free NAND delay unit} 40 -1000 0 0 0.4 0.4 {}
T {EN high passes FWD_IN on to the next unit; EN low turns the edge back through RET_OUT.} 40 -960 0 0 0.25 0.25 {}
C {devices/ipin.sym} 80 -880 0 0 {name=p2 lab=RET_IN}
C {devices/iopin.sym} 80 -840 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 80 -800 0 1 {name=p7 lab=VSS}
T {forward NAND: minimum L, because at 0.30 um the unit is 270 ps at tt} 240 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MF1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MF2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=MF3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MF4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -630 320 -660 {lab=VDD}
N 320 -660 520 -660 {lab=VDD}
N 520 -660 520 -630 {lab=VDD}
C {devices/lab_pin.sym} 320 -660 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 320 -570 320 -530 {lab=FWD_OUT}
N 320 -490 320 -530 {lab=FWD_OUT}
N 320 -530 520 -530 {lab=FWD_OUT}
N 520 -530 520 -570 {lab=FWD_OUT}
N 320 -430 320 -410 {}
N 320 -350 320 -320 {lab=VSS}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 280 -600 260 -600 {lab=FWD_IN}
N 260 -600 260 -530 {lab=FWD_IN}
N 260 -530 260 -460 {lab=FWD_IN}
N 260 -460 280 -460 {lab=FWD_IN}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l7 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l8 sig_type=std_logic lab=en_fwd}
C {devices/ipin.sym} 100 -530 0 0 {name=p1 lab=FWD_IN}
N 100 -530 200 -530 {lab=FWD_IN}
N 200 -530 260 -530 {lab=FWD_IN}
C {devices/opin.sym} 640 -530 0 0 {name=p4 lab=FWD_OUT}
N 520 -530 640 -530 {lab=FWD_OUT}
T {turn NAND: same size as forward, FWD_IN load is the same at every code} 840 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MT1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MT2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -460 0 0 {name=MT3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MT4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -630 920 -660 {lab=VDD}
N 920 -660 1120 -660 {lab=VDD}
N 1120 -660 1120 -630 {lab=VDD}
C {devices/lab_pin.sym} 920 -660 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 920 -570 920 -530 {}
N 920 -490 920 -530 {}
N 920 -530 1120 -530 {}
N 1120 -530 1120 -570 {}
N 920 -430 920 -410 {}
N 920 -350 920 -320 {lab=VSS}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 880 -600 860 -600 {lab=FWD_IN}
N 860 -600 860 -530 {lab=FWD_IN}
N 860 -530 860 -460 {lab=FWD_IN}
N 860 -460 880 -460 {lab=FWD_IN}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l15 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l16 sig_type=std_logic lab=en_turn}
N 200 -530 200 -280 {lab=FWD_IN}
N 200 -280 860 -280 {lab=FWD_IN}
N 860 -280 860 -460 {lab=FWD_IN}
T {return NAND: same size, so the return half matches the forward half} 1440 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MR1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -460 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -380 0 0 {name=MR4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 -630 1520 -660 {lab=VDD}
N 1520 -660 1720 -660 {lab=VDD}
N 1720 -660 1720 -630 {lab=VDD}
C {devices/lab_pin.sym} 1520 -660 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1520 -570 1520 -530 {lab=RET_OUT}
N 1520 -490 1520 -530 {lab=RET_OUT}
N 1520 -530 1720 -530 {lab=RET_OUT}
N 1720 -530 1720 -570 {lab=RET_OUT}
N 1520 -430 1520 -410 {}
N 1520 -350 1520 -320 {lab=VSS}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1480 -600 1460 -600 {}
N 1460 -600 1460 -530 {}
N 1460 -530 1460 -460 {}
N 1460 -460 1480 -460 {}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l23 sig_type=std_logic lab=RET_IN}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l24 sig_type=std_logic lab=RET_IN}
N 1120 -530 1300 -530 {lab=turn}
N 1300 -530 1460 -530 {lab=turn}
C {devices/lab_wire.sym} 1380 -530 0 0 {name=l90 sig_type=std_logic lab=turn}
C {devices/capa.sym} 1300 -500 0 0 {name=C_turn m=1 value=0.3f}
N 1300 -470 1300 -450 {lab=VSS}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 1840 -530 0 0 {name=p5 lab=RET_OUT}
N 1720 -530 1840 -530 {lab=RET_OUT}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -130 320 -160 {lab=VDD}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 320 -70 320 -30 {}
N 320 -30 320 10 {}
N 320 70 320 100 {lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 280 -100 260 -100 {lab=EN}
N 260 -100 260 -30 {lab=EN}
N 260 -30 260 40 {lab=EN}
N 260 40 280 40 {lab=EN}
C {devices/ipin.sym} 100 -30 0 0 {name=p3 lab=EN}
N 100 -30 200 -30 {lab=EN}
N 200 -30 260 -30 {lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=ME1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=ME2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=ME3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=ME4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 -130 720 -160 {lab=VDD}
N 720 -160 920 -160 {lab=VDD}
N 920 -160 920 -130 {lab=VDD}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 40 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 120 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 720 -70 720 -30 {lab=en_fwd}
N 720 10 720 -30 {lab=en_fwd}
N 720 -30 920 -30 {lab=en_fwd}
N 920 -30 920 -70 {lab=en_fwd}
N 720 70 720 90 {}
N 720 150 720 180 {lab=VSS}
C {devices/lab_pin.sym} 720 180 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 680 -100 660 -100 {}
N 660 -100 660 -30 {}
N 660 -30 660 40 {}
N 660 40 680 40 {}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l36 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 680 120 0 0 {name=l37 sig_type=std_logic lab=en_turn}
N 320 -30 500 -30 {}
N 500 -30 660 -30 {}
C {devices/capa.sym} 500 0 0 0 {name=C_en_bar m=1 value=0.3f}
N 500 30 500 50 {lab=VSS}
C {devices/lab_pin.sym} 500 50 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 920 -30 1020 -30 {lab=en_fwd}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l39 sig_type=std_logic lab=en_fwd}
C {devices/capa.sym} 960 0 0 0 {name=C_en_fwd m=1 value=0.3f}
N 960 30 960 50 {lab=VSS}
C {devices/lab_pin.sym} 960 50 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MG1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MG2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 40 0 0 {name=MG3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MG4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -130 1320 -160 {lab=VDD}
N 1320 -160 1520 -160 {lab=VDD}
N 1520 -160 1520 -130 {lab=VDD}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 1320 -70 1320 -30 {lab=en_turn}
N 1320 10 1320 -30 {lab=en_turn}
N 1320 -30 1520 -30 {lab=en_turn}
N 1520 -30 1520 -70 {lab=en_turn}
N 1320 70 1320 90 {}
N 1320 150 1320 180 {lab=VSS}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 1280 -100 1260 -100 {lab=EN}
N 1260 -100 1260 -30 {lab=EN}
N 1260 -30 1260 40 {lab=EN}
N 1260 40 1280 40 {lab=EN}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l47 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l48 sig_type=std_logic lab=en_fwd}
N 200 -30 200 220 {lab=EN}
N 200 220 1260 220 {lab=EN}
N 1260 220 1260 40 {lab=EN}
N 1520 -30 1620 -30 {lab=en_turn}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l49 sig_type=std_logic lab=en_turn}
C {devices/capa.sym} 1560 0 0 0 {name=C_en_turn m=1 value=0.3f}
N 1560 30 1560 50 {lab=VSS}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {Enables cross-coupled, so en_fwd and en_turn are never low together} 240 260 0 0 0.25 0.25 {}
T {(make before break). A code change by one unit then ORs the old and the new path} 240 280 0 0 0.25 0.25 {}
T {for the overlap, and RET_OUT cannot glitch at any clock phase.} 240 300 0 0 0.25 0.25 {}
T {L = 0.5 um: the overlap (three slow gates) outlasts the three fast gates of the new path} 240 320 0 0 0.25 0.25 {}
T {estimated wire loads} 40 400 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 440 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 460 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 480 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_line.sch   inverter line with 32 switched loads} 40 -1000 0 0 0.4 0.4 {}
T {F[i] high for i below the code. Load i sits on stage output i mod 8, so codes spread along the line.} 40 -960 0 0 0.25 0.25 {}
C {devices/ipin.sym} 80 -880 0 0 {name=p2 lab=F[31:0]}
C {devices/iopin.sym} 80 -840 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 80 -800 0 1 {name=p5 lab=VSS}
T {stages Wp/Wn = 3.6/2.4, L = 0.3: wide so that one minimum load is a small step} 240 -720 0 0 0.25 0.25 {}
N 320 -660 680 -660 {lab=VDD}
N 680 -660 1040 -660 {lab=VDD}
N 1040 -660 1400 -660 {lab=VDD}
N 1400 -660 1760 -660 {lab=VDD}
N 1760 -660 2120 -660 {lab=VDD}
N 2120 -660 2480 -660 {lab=VDD}
N 2480 -660 2840 -660 {lab=VDD}
C {devices/lab_pin.sym} 320 -660 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} 140 -530 0 0 {name=p1 lab=IN}
N 140 -530 260 -530 {lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MS01 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=MS02 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -630 320 -660 {lab=VDD}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 320 -430 320 -400 {lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 280 -600 260 -600 {lab=IN}
N 260 -600 260 -530 {lab=IN}
N 260 -530 260 -460 {lab=IN}
N 260 -460 280 -460 {lab=IN}
N 320 -570 320 -530 {lab=stage1}
N 320 -530 320 -490 {lab=stage1}
N 320 -530 460 -530 {lab=stage1}
N 460 -530 620 -530 {lab=stage1}
C {devices/lab_wire.sym} 520 -530 0 0 {name=l5 sig_type=std_logic lab=stage1}
N 460 -530 460 -260 {lab=stage1}
N 460 -260 460 -120 {lab=stage1}
N 460 -260 560 -260 {lab=stage1}
C {fine_load.sym} 640 -260 0 0 {name=xl0}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l6 sig_type=std_logic lab=F[0]}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 460 -120 460 20 {lab=stage1}
N 460 -120 560 -120 {lab=stage1}
C {fine_load.sym} 640 -120 0 0 {name=xl8}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l9 sig_type=std_logic lab=F[8]}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 460 20 460 160 {lab=stage1}
N 460 20 560 20 {lab=stage1}
C {fine_load.sym} 640 20 0 0 {name=xl16}
C {devices/lab_pin.sym} 560 40 0 0 {name=l12 sig_type=std_logic lab=F[16]}
C {devices/lab_pin.sym} 720 20 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 40 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 460 160 560 160 {lab=stage1}
C {fine_load.sym} 640 160 0 0 {name=xl24}
C {devices/lab_pin.sym} 560 180 0 0 {name=l15 sig_type=std_logic lab=F[24]}
C {devices/lab_pin.sym} 720 160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 180 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 -600 0 0 {name=MS11 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -460 0 0 {name=MS12 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 680 -630 680 -660 {lab=VDD}
C {devices/lab_pin.sym} 680 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -460 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 680 -430 680 -400 {lab=VSS}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 640 -600 620 -600 {lab=stage1}
N 620 -600 620 -530 {lab=stage1}
N 620 -530 620 -460 {lab=stage1}
N 620 -460 640 -460 {lab=stage1}
N 680 -570 680 -530 {lab=stage2}
N 680 -530 680 -490 {lab=stage2}
N 680 -530 820 -530 {lab=stage2}
N 820 -530 980 -530 {lab=stage2}
C {devices/lab_wire.sym} 880 -530 0 0 {name=l21 sig_type=std_logic lab=stage2}
N 820 -530 820 -260 {lab=stage2}
N 820 -260 820 -120 {lab=stage2}
N 820 -260 920 -260 {lab=stage2}
C {fine_load.sym} 1000 -260 0 0 {name=xl1}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l22 sig_type=std_logic lab=F[1]}
C {devices/lab_pin.sym} 1080 -260 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 820 -120 820 20 {lab=stage2}
N 820 -120 920 -120 {lab=stage2}
C {fine_load.sym} 1000 -120 0 0 {name=xl9}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l25 sig_type=std_logic lab=F[9]}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 820 20 820 160 {lab=stage2}
N 820 20 920 20 {lab=stage2}
C {fine_load.sym} 1000 20 0 0 {name=xl17}
C {devices/lab_pin.sym} 920 40 0 0 {name=l28 sig_type=std_logic lab=F[17]}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 820 160 920 160 {lab=stage2}
C {fine_load.sym} 1000 160 0 0 {name=xl25}
C {devices/lab_pin.sym} 920 180 0 0 {name=l31 sig_type=std_logic lab=F[25]}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -600 0 0 {name=MS21 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -460 0 0 {name=MS22 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1040 -630 1040 -660 {lab=VDD}
C {devices/lab_pin.sym} 1040 -600 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -460 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1040 -430 1040 -400 {lab=VSS}
C {devices/lab_pin.sym} 1040 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1000 -600 980 -600 {lab=stage2}
N 980 -600 980 -530 {lab=stage2}
N 980 -530 980 -460 {lab=stage2}
N 980 -460 1000 -460 {lab=stage2}
N 1040 -570 1040 -530 {lab=stage3}
N 1040 -530 1040 -490 {lab=stage3}
N 1040 -530 1180 -530 {lab=stage3}
N 1180 -530 1340 -530 {lab=stage3}
C {devices/lab_wire.sym} 1240 -530 0 0 {name=l37 sig_type=std_logic lab=stage3}
N 1180 -530 1180 -260 {lab=stage3}
N 1180 -260 1180 -120 {lab=stage3}
N 1180 -260 1280 -260 {lab=stage3}
C {fine_load.sym} 1360 -260 0 0 {name=xl2}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l38 sig_type=std_logic lab=F[2]}
C {devices/lab_pin.sym} 1440 -260 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -240 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 1180 -120 1180 20 {lab=stage3}
N 1180 -120 1280 -120 {lab=stage3}
C {fine_load.sym} 1360 -120 0 0 {name=xl10}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l41 sig_type=std_logic lab=F[10]}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -100 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1180 20 1180 160 {lab=stage3}
N 1180 20 1280 20 {lab=stage3}
C {fine_load.sym} 1360 20 0 0 {name=xl18}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l44 sig_type=std_logic lab=F[18]}
C {devices/lab_pin.sym} 1440 20 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 40 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 1180 160 1280 160 {lab=stage3}
C {fine_load.sym} 1360 160 0 0 {name=xl26}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l47 sig_type=std_logic lab=F[26]}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -600 0 0 {name=MS31 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -460 0 0 {name=MS32 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 -630 1400 -660 {lab=VDD}
C {devices/lab_pin.sym} 1400 -600 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -460 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1400 -430 1400 -400 {lab=VSS}
C {devices/lab_pin.sym} 1400 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1360 -600 1340 -600 {lab=stage3}
N 1340 -600 1340 -530 {lab=stage3}
N 1340 -530 1340 -460 {lab=stage3}
N 1340 -460 1360 -460 {lab=stage3}
N 1400 -570 1400 -530 {lab=stage4}
N 1400 -530 1400 -490 {lab=stage4}
N 1400 -530 1540 -530 {lab=stage4}
N 1540 -530 1700 -530 {lab=stage4}
C {devices/lab_wire.sym} 1600 -530 0 0 {name=l53 sig_type=std_logic lab=stage4}
N 1540 -530 1540 -260 {lab=stage4}
N 1540 -260 1540 -120 {lab=stage4}
N 1540 -260 1640 -260 {lab=stage4}
C {fine_load.sym} 1720 -260 0 0 {name=xl3}
C {devices/lab_pin.sym} 1640 -240 0 0 {name=l54 sig_type=std_logic lab=F[3]}
C {devices/lab_pin.sym} 1800 -260 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -240 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1540 -120 1540 20 {lab=stage4}
N 1540 -120 1640 -120 {lab=stage4}
C {fine_load.sym} 1720 -120 0 0 {name=xl11}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l57 sig_type=std_logic lab=F[11]}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -100 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 1540 20 1540 160 {lab=stage4}
N 1540 20 1640 20 {lab=stage4}
C {fine_load.sym} 1720 20 0 0 {name=xl19}
C {devices/lab_pin.sym} 1640 40 0 0 {name=l60 sig_type=std_logic lab=F[19]}
C {devices/lab_pin.sym} 1800 20 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 40 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 1540 160 1640 160 {lab=stage4}
C {fine_load.sym} 1720 160 0 0 {name=xl27}
C {devices/lab_pin.sym} 1640 180 0 0 {name=l63 sig_type=std_logic lab=F[27]}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 180 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -600 0 0 {name=MS41 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -460 0 0 {name=MS42 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1760 -630 1760 -660 {lab=VDD}
C {devices/lab_pin.sym} 1760 -600 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -460 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 1760 -430 1760 -400 {lab=VSS}
C {devices/lab_pin.sym} 1760 -400 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 1720 -600 1700 -600 {lab=stage4}
N 1700 -600 1700 -530 {lab=stage4}
N 1700 -530 1700 -460 {lab=stage4}
N 1700 -460 1720 -460 {lab=stage4}
N 1760 -570 1760 -530 {lab=stage5}
N 1760 -530 1760 -490 {lab=stage5}
N 1760 -530 1900 -530 {lab=stage5}
N 1900 -530 2060 -530 {lab=stage5}
C {devices/lab_wire.sym} 1960 -530 0 0 {name=l69 sig_type=std_logic lab=stage5}
N 1900 -530 1900 -260 {lab=stage5}
N 1900 -260 1900 -120 {lab=stage5}
N 1900 -260 2000 -260 {lab=stage5}
C {fine_load.sym} 2080 -260 0 0 {name=xl4}
C {devices/lab_pin.sym} 2000 -240 0 0 {name=l70 sig_type=std_logic lab=F[4]}
C {devices/lab_pin.sym} 2160 -260 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 -240 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 1900 -120 1900 20 {lab=stage5}
N 1900 -120 2000 -120 {lab=stage5}
C {fine_load.sym} 2080 -120 0 0 {name=xl12}
C {devices/lab_pin.sym} 2000 -100 0 0 {name=l73 sig_type=std_logic lab=F[12]}
C {devices/lab_pin.sym} 2160 -120 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 1900 20 1900 160 {lab=stage5}
N 1900 20 2000 20 {lab=stage5}
C {fine_load.sym} 2080 20 0 0 {name=xl20}
C {devices/lab_pin.sym} 2000 40 0 0 {name=l76 sig_type=std_logic lab=F[20]}
C {devices/lab_pin.sym} 2160 20 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 40 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 1900 160 2000 160 {lab=stage5}
C {fine_load.sym} 2080 160 0 0 {name=xl28}
C {devices/lab_pin.sym} 2000 180 0 0 {name=l79 sig_type=std_logic lab=F[28]}
C {devices/lab_pin.sym} 2160 160 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 180 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=MS51 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -460 0 0 {name=MS52 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 -630 2120 -660 {lab=VDD}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -460 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 2120 -430 2120 -400 {lab=VSS}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l84 sig_type=std_logic lab=VSS}
N 2080 -600 2060 -600 {lab=stage5}
N 2060 -600 2060 -530 {lab=stage5}
N 2060 -530 2060 -460 {lab=stage5}
N 2060 -460 2080 -460 {lab=stage5}
N 2120 -570 2120 -530 {lab=stage6}
N 2120 -530 2120 -490 {lab=stage6}
N 2120 -530 2260 -530 {lab=stage6}
N 2260 -530 2420 -530 {lab=stage6}
C {devices/lab_wire.sym} 2320 -530 0 0 {name=l85 sig_type=std_logic lab=stage6}
N 2260 -530 2260 -260 {lab=stage6}
N 2260 -260 2260 -120 {lab=stage6}
N 2260 -260 2360 -260 {lab=stage6}
C {fine_load.sym} 2440 -260 0 0 {name=xl5}
C {devices/lab_pin.sym} 2360 -240 0 0 {name=l86 sig_type=std_logic lab=F[5]}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -240 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 2260 -120 2260 20 {lab=stage6}
N 2260 -120 2360 -120 {lab=stage6}
C {fine_load.sym} 2440 -120 0 0 {name=xl13}
C {devices/lab_pin.sym} 2360 -100 0 0 {name=l89 sig_type=std_logic lab=F[13]}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 2260 20 2260 160 {lab=stage6}
N 2260 20 2360 20 {lab=stage6}
C {fine_load.sym} 2440 20 0 0 {name=xl21}
C {devices/lab_pin.sym} 2360 40 0 0 {name=l92 sig_type=std_logic lab=F[21]}
C {devices/lab_pin.sym} 2520 20 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 40 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 2260 160 2360 160 {lab=stage6}
C {fine_load.sym} 2440 160 0 0 {name=xl29}
C {devices/lab_pin.sym} 2360 180 0 0 {name=l95 sig_type=std_logic lab=F[29]}
C {devices/lab_pin.sym} 2520 160 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 180 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -600 0 0 {name=MS61 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -460 0 0 {name=MS62 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2480 -630 2480 -660 {lab=VDD}
C {devices/lab_pin.sym} 2480 -600 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -460 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 2480 -430 2480 -400 {lab=VSS}
C {devices/lab_pin.sym} 2480 -400 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 2440 -600 2420 -600 {lab=stage6}
N 2420 -600 2420 -530 {lab=stage6}
N 2420 -530 2420 -460 {lab=stage6}
N 2420 -460 2440 -460 {lab=stage6}
N 2480 -570 2480 -530 {lab=stage7}
N 2480 -530 2480 -490 {lab=stage7}
N 2480 -530 2620 -530 {lab=stage7}
N 2620 -530 2780 -530 {lab=stage7}
C {devices/lab_wire.sym} 2680 -530 0 0 {name=l101 sig_type=std_logic lab=stage7}
N 2620 -530 2620 -260 {lab=stage7}
N 2620 -260 2620 -120 {lab=stage7}
N 2620 -260 2720 -260 {lab=stage7}
C {fine_load.sym} 2800 -260 0 0 {name=xl6}
C {devices/lab_pin.sym} 2720 -240 0 0 {name=l102 sig_type=std_logic lab=F[6]}
C {devices/lab_pin.sym} 2880 -260 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -240 0 1 {name=l104 sig_type=std_logic lab=VSS}
N 2620 -120 2620 20 {lab=stage7}
N 2620 -120 2720 -120 {lab=stage7}
C {fine_load.sym} 2800 -120 0 0 {name=xl14}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l105 sig_type=std_logic lab=F[14]}
C {devices/lab_pin.sym} 2880 -120 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -100 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 2620 20 2620 160 {lab=stage7}
N 2620 20 2720 20 {lab=stage7}
C {fine_load.sym} 2800 20 0 0 {name=xl22}
C {devices/lab_pin.sym} 2720 40 0 0 {name=l108 sig_type=std_logic lab=F[22]}
C {devices/lab_pin.sym} 2880 20 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 40 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 2620 160 2720 160 {lab=stage7}
C {fine_load.sym} 2800 160 0 0 {name=xl30}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l111 sig_type=std_logic lab=F[30]}
C {devices/lab_pin.sym} 2880 160 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 180 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -600 0 0 {name=MS71 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -460 0 0 {name=MS72 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2840 -630 2840 -660 {lab=VDD}
C {devices/lab_pin.sym} 2840 -600 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2840 -460 0 1 {name=l115 sig_type=std_logic lab=VSS}
N 2840 -430 2840 -400 {lab=VSS}
C {devices/lab_pin.sym} 2840 -400 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 2800 -600 2780 -600 {lab=stage7}
N 2780 -600 2780 -530 {lab=stage7}
N 2780 -530 2780 -460 {lab=stage7}
N 2780 -460 2800 -460 {lab=stage7}
N 2840 -570 2840 -530 {lab=OUT}
N 2840 -530 2840 -490 {lab=OUT}
N 2840 -530 2980 -530 {lab=OUT}
N 2980 -530 3100 -530 {lab=OUT}
C {devices/opin.sym} 3100 -530 0 0 {name=p3 lab=OUT}
N 2980 -530 2980 -260 {lab=OUT}
N 2980 -260 2980 -120 {lab=OUT}
N 2980 -260 3080 -260 {lab=OUT}
C {fine_load.sym} 3160 -260 0 0 {name=xl7}
C {devices/lab_pin.sym} 3080 -240 0 0 {name=l117 sig_type=std_logic lab=F[7]}
C {devices/lab_pin.sym} 3240 -260 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 -240 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 2980 -120 2980 20 {lab=OUT}
N 2980 -120 3080 -120 {lab=OUT}
C {fine_load.sym} 3160 -120 0 0 {name=xl15}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l120 sig_type=std_logic lab=F[15]}
C {devices/lab_pin.sym} 3240 -120 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 -100 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 2980 20 2980 160 {lab=OUT}
N 2980 20 3080 20 {lab=OUT}
C {fine_load.sym} 3160 20 0 0 {name=xl23}
C {devices/lab_pin.sym} 3080 40 0 0 {name=l123 sig_type=std_logic lab=F[23]}
C {devices/lab_pin.sym} 3240 20 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 40 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 2980 160 3080 160 {lab=OUT}
C {fine_load.sym} 3160 160 0 0 {name=xl31}
C {devices/lab_pin.sym} 3080 180 0 0 {name=l126 sig_type=std_logic lab=F[31]}
C {devices/lab_pin.sym} 3240 160 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 180 0 1 {name=l128 sig_type=std_logic lab=VSS}

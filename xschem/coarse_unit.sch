v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_unit.sch   glitch-free NAND delay unit} 40 -1000 0 0 0.4 0.4 {}
T {EN high passes FWD_IN on to the next unit; EN low turns the edge back through RET_OUT.} 40 -960 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -800 0 0 {name=p1 lab=FWD_IN}
C {devices/ipin.sym} 60 -760 0 0 {name=p2 lab=RET_IN}
C {devices/ipin.sym} 60 -720 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 1500 -680 0 0 {name=p4 lab=FWD_OUT}
C {devices/opin.sym} 1500 -640 0 0 {name=p5 lab=RET_OUT}
C {devices/iopin.sym} 60 -600 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 60 -560 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MF1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l2 sig_type=std_logic lab=FWD_OUT}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l3 sig_type=std_logic lab=FWD_IN}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -600 0 0 {name=MF2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l6 sig_type=std_logic lab=FWD_OUT}
C {devices/lab_pin.sym} 300 -600 0 0 {name=l7 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -480 0 0 {name=MF3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l9 sig_type=std_logic lab=FWD_OUT}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l10 sig_type=std_logic lab=mf_x}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l11 sig_type=std_logic lab=FWD_IN}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MF4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l13 sig_type=std_logic lab=mf_x}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l15 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {forward NAND: minimum L, because at 0.30 um the unit is 270 ps at tt} 200 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MT1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l18 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l19 sig_type=std_logic lab=FWD_IN}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=MT2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -630 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -570 0 0 {name=l22 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 600 -600 0 0 {name=l23 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 640 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=MT3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -510 0 0 {name=l25 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l26 sig_type=std_logic lab=mt_x}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l27 sig_type=std_logic lab=FWD_IN}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MT4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l29 sig_type=std_logic lab=mt_x}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l31 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {turn NAND: same size as forward, FWD_IN load is the same at every code} 500 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MR1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l34 sig_type=std_logic lab=RET_OUT}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l35 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 -600 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -630 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -570 0 0 {name=l38 sig_type=std_logic lab=RET_OUT}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l39 sig_type=std_logic lab=RET_IN}
C {devices/lab_pin.sym} 940 -600 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -510 0 0 {name=l41 sig_type=std_logic lab=RET_OUT}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l42 sig_type=std_logic lab=mr_x}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l43 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MR4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l45 sig_type=std_logic lab=mr_x}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l47 sig_type=std_logic lab=RET_IN}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {return NAND: same size, so the return half matches the forward half} 800 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l50 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l51 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -30 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l53 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 220 0 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l55 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=ME1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l58 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l59 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -150 0 0 {name=ME2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -120 0 0 {name=l62 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l63 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -30 0 0 {name=ME3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l65 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 520 0 0 0 {name=l66 sig_type=std_logic lab=me_x}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l67 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=ME4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l69 sig_type=std_logic lab=me_x}
C {devices/lab_pin.sym} 520 80 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 50 0 0 {name=l71 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 520 50 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MG1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l74 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l75 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 -150 0 0 {name=MG2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -180 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l78 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l79 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -30 0 0 {name=MG3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l81 sig_type=std_logic lab=en_turn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l82 sig_type=std_logic lab=mg_x}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l83 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MG4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l85 sig_type=std_logic lab=mg_x}
C {devices/lab_pin.sym} 820 80 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 50 0 0 {name=l87 sig_type=std_logic lab=en_fwd}
C {devices/lab_pin.sym} 820 50 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {Enables cross-coupled, so en_fwd and en_turn are never low together} 200 -250 0 0 0.25 0.25 {}
T {(make before break). A code change by one unit then ORs the old and the new path} 200 -230 0 0 0.25 0.25 {}
T {for the overlap, and RET_OUT cannot glitch at any clock phase.} 200 -210 0 0 0.25 0.25 {}
T {L = 0.5 um: the overlap (three slow gates) outlasts the three fast gates of the new path} 200 -190 0 0 0.25 0.25 {}
T {estimated wire loads} 40 200 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 240 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 260 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 380 0 0 {name=C_en_fwd m=1 value=0.3f}
C {devices/lab_pin.sym} 80 350 0 1 {name=l89 lab=en_fwd}
C {devices/lab_pin.sym} 80 410 0 1 {name=l90 lab=VSS}
C {devices/capa.sym} 200 380 0 0 {name=C_en_turn m=1 value=0.3f}
C {devices/lab_pin.sym} 200 350 0 1 {name=l91 lab=en_turn}
C {devices/lab_pin.sym} 200 410 0 1 {name=l92 lab=VSS}
C {devices/capa.sym} 320 380 0 0 {name=C_en_bar m=1 value=0.3f}
C {devices/lab_pin.sym} 320 350 0 1 {name=l93 lab=en_bar}
C {devices/lab_pin.sym} 320 410 0 1 {name=l94 lab=VSS}
C {devices/capa.sym} 440 380 0 0 {name=C_turn m=1 value=0.3f}
C {devices/lab_pin.sym} 440 350 0 1 {name=l95 lab=turn}
C {devices/lab_pin.sym} 440 410 0 1 {name=l96 lab=VSS}

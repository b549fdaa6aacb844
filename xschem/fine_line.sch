v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_line.sch   inverter line with 32 switched loads} 40 -1000 0 0 0.4 0.4 {}
T {F[i] high for i below the code. Load i sits on stage output i mod 8, so codes spread along the line.} 40 -960 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -900 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} 60 -860 0 0 {name=p2 lab=F[31:0]}
C {devices/opin.sym} 60 -820 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 60 -780 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -740 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MS01 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l2 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=MS02 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l5 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MS11 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l10 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l11 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=MS12 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -510 0 0 {name=l13 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l15 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MS21 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l18 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l19 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -480 0 0 {name=MS22 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -510 0 0 {name=l21 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l23 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MS31 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l26 sig_type=std_logic lab=stage4}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l27 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=MS32 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l29 sig_type=std_logic lab=stage4}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l31 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MS41 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l34 sig_type=std_logic lab=stage5}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l35 sig_type=std_logic lab=stage4}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -480 0 0 {name=MS42 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -510 0 0 {name=l37 sig_type=std_logic lab=stage5}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -480 0 0 {name=l39 sig_type=std_logic lab=stage4}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MS51 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l42 sig_type=std_logic lab=stage6}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l43 sig_type=std_logic lab=stage5}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -480 0 0 {name=MS52 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -510 0 0 {name=l45 sig_type=std_logic lab=stage6}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -480 0 0 {name=l47 sig_type=std_logic lab=stage5}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MS61 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l50 sig_type=std_logic lab=stage7}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l51 sig_type=std_logic lab=stage6}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -480 0 0 {name=MS62 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l53 sig_type=std_logic lab=stage7}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l55 sig_type=std_logic lab=stage6}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MS71 L=0.3 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l58 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l59 sig_type=std_logic lab=stage7}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -480 0 0 {name=MS72 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -510 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -480 0 0 {name=l63 sig_type=std_logic lab=stage7}
C {devices/lab_pin.sym} 1720 -480 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {stages Wp/Wn = 3.6/2.4, L = 0.3: wide so that one minimum load is a small step} 300 -680 0 0 0.25 0.25 {}
C {fine_load.sym} 300 -200 0 0 {name=xl0}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l65 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l66 sig_type=std_logic lab=F[0]}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {fine_load.sym} 550 -200 0 0 {name=xl1}
C {devices/lab_pin.sym} 470 -200 0 0 {name=l69 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 470 -180 0 0 {name=l70 sig_type=std_logic lab=F[1]}
C {devices/lab_pin.sym} 630 -200 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 630 -180 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {fine_load.sym} 800 -200 0 0 {name=xl2}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l73 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l74 sig_type=std_logic lab=F[2]}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -180 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1050 -200 0 0 {name=xl3}
C {devices/lab_pin.sym} 970 -200 0 0 {name=l77 sig_type=std_logic lab=stage4}
C {devices/lab_pin.sym} 970 -180 0 0 {name=l78 sig_type=std_logic lab=F[3]}
C {devices/lab_pin.sym} 1130 -200 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 -180 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1300 -200 0 0 {name=xl4}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l81 sig_type=std_logic lab=stage5}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l82 sig_type=std_logic lab=F[4]}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -180 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1550 -200 0 0 {name=xl5}
C {devices/lab_pin.sym} 1470 -200 0 0 {name=l85 sig_type=std_logic lab=stage6}
C {devices/lab_pin.sym} 1470 -180 0 0 {name=l86 sig_type=std_logic lab=F[5]}
C {devices/lab_pin.sym} 1630 -200 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -180 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1800 -200 0 0 {name=xl6}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l89 sig_type=std_logic lab=stage7}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l90 sig_type=std_logic lab=F[6]}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -180 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {fine_load.sym} 2050 -200 0 0 {name=xl7}
C {devices/lab_pin.sym} 1970 -200 0 0 {name=l93 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1970 -180 0 0 {name=l94 sig_type=std_logic lab=F[7]}
C {devices/lab_pin.sym} 2130 -200 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 -180 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {fine_load.sym} 300 -100 0 0 {name=xl8}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l97 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l98 sig_type=std_logic lab=F[8]}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {fine_load.sym} 550 -100 0 0 {name=xl9}
C {devices/lab_pin.sym} 470 -100 0 0 {name=l101 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 470 -80 0 0 {name=l102 sig_type=std_logic lab=F[9]}
C {devices/lab_pin.sym} 630 -100 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 630 -80 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {fine_load.sym} 800 -100 0 0 {name=xl10}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l105 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l106 sig_type=std_logic lab=F[10]}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -80 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1050 -100 0 0 {name=xl11}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l109 sig_type=std_logic lab=stage4}
C {devices/lab_pin.sym} 970 -80 0 0 {name=l110 sig_type=std_logic lab=F[11]}
C {devices/lab_pin.sym} 1130 -100 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 -80 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1300 -100 0 0 {name=xl12}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l113 sig_type=std_logic lab=stage5}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l114 sig_type=std_logic lab=F[12]}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -80 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1550 -100 0 0 {name=xl13}
C {devices/lab_pin.sym} 1470 -100 0 0 {name=l117 sig_type=std_logic lab=stage6}
C {devices/lab_pin.sym} 1470 -80 0 0 {name=l118 sig_type=std_logic lab=F[13]}
C {devices/lab_pin.sym} 1630 -100 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -80 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1800 -100 0 0 {name=xl14}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l121 sig_type=std_logic lab=stage7}
C {devices/lab_pin.sym} 1720 -80 0 0 {name=l122 sig_type=std_logic lab=F[14]}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -80 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {fine_load.sym} 2050 -100 0 0 {name=xl15}
C {devices/lab_pin.sym} 1970 -100 0 0 {name=l125 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1970 -80 0 0 {name=l126 sig_type=std_logic lab=F[15]}
C {devices/lab_pin.sym} 2130 -100 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 -80 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {fine_load.sym} 300 0 0 0 {name=xl16}
C {devices/lab_pin.sym} 220 0 0 0 {name=l129 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 220 20 0 0 {name=l130 sig_type=std_logic lab=F[16]}
C {devices/lab_pin.sym} 380 0 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 20 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {fine_load.sym} 550 0 0 0 {name=xl17}
C {devices/lab_pin.sym} 470 0 0 0 {name=l133 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 470 20 0 0 {name=l134 sig_type=std_logic lab=F[17]}
C {devices/lab_pin.sym} 630 0 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 630 20 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {fine_load.sym} 800 0 0 0 {name=xl18}
C {devices/lab_pin.sym} 720 0 0 0 {name=l137 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 720 20 0 0 {name=l138 sig_type=std_logic lab=F[18]}
C {devices/lab_pin.sym} 880 0 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 20 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1050 0 0 0 {name=xl19}
C {devices/lab_pin.sym} 970 0 0 0 {name=l141 sig_type=std_logic lab=stage4}
C {devices/lab_pin.sym} 970 20 0 0 {name=l142 sig_type=std_logic lab=F[19]}
C {devices/lab_pin.sym} 1130 0 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 20 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1300 0 0 0 {name=xl20}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l145 sig_type=std_logic lab=stage5}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l146 sig_type=std_logic lab=F[20]}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 20 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1550 0 0 0 {name=xl21}
C {devices/lab_pin.sym} 1470 0 0 0 {name=l149 sig_type=std_logic lab=stage6}
C {devices/lab_pin.sym} 1470 20 0 0 {name=l150 sig_type=std_logic lab=F[21]}
C {devices/lab_pin.sym} 1630 0 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 20 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1800 0 0 0 {name=xl22}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l153 sig_type=std_logic lab=stage7}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l154 sig_type=std_logic lab=F[22]}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 20 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {fine_load.sym} 2050 0 0 0 {name=xl23}
C {devices/lab_pin.sym} 1970 0 0 0 {name=l157 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1970 20 0 0 {name=l158 sig_type=std_logic lab=F[23]}
C {devices/lab_pin.sym} 2130 0 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 20 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {fine_load.sym} 300 100 0 0 {name=xl24}
C {devices/lab_pin.sym} 220 100 0 0 {name=l161 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 220 120 0 0 {name=l162 sig_type=std_logic lab=F[24]}
C {devices/lab_pin.sym} 380 100 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 120 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {fine_load.sym} 550 100 0 0 {name=xl25}
C {devices/lab_pin.sym} 470 100 0 0 {name=l165 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 470 120 0 0 {name=l166 sig_type=std_logic lab=F[25]}
C {devices/lab_pin.sym} 630 100 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 630 120 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {fine_load.sym} 800 100 0 0 {name=xl26}
C {devices/lab_pin.sym} 720 100 0 0 {name=l169 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 720 120 0 0 {name=l170 sig_type=std_logic lab=F[26]}
C {devices/lab_pin.sym} 880 100 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 120 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1050 100 0 0 {name=xl27}
C {devices/lab_pin.sym} 970 100 0 0 {name=l173 sig_type=std_logic lab=stage4}
C {devices/lab_pin.sym} 970 120 0 0 {name=l174 sig_type=std_logic lab=F[27]}
C {devices/lab_pin.sym} 1130 100 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 120 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1300 100 0 0 {name=xl28}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l177 sig_type=std_logic lab=stage5}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l178 sig_type=std_logic lab=F[28]}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1550 100 0 0 {name=xl29}
C {devices/lab_pin.sym} 1470 100 0 0 {name=l181 sig_type=std_logic lab=stage6}
C {devices/lab_pin.sym} 1470 120 0 0 {name=l182 sig_type=std_logic lab=F[29]}
C {devices/lab_pin.sym} 1630 100 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 120 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {fine_load.sym} 1800 100 0 0 {name=xl30}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l185 sig_type=std_logic lab=stage7}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l186 sig_type=std_logic lab=F[30]}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 120 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {fine_load.sym} 2050 100 0 0 {name=xl31}
C {devices/lab_pin.sym} 1970 100 0 0 {name=l189 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1970 120 0 0 {name=l190 sig_type=std_logic lab=F[31]}
C {devices/lab_pin.sym} 2130 100 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 120 0 1 {name=l192 sig_type=std_logic lab=VSS}

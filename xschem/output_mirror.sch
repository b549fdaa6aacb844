v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_mirror.sch   CLK0 driver and DCLK0 replica} 40 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -700 0 0 {name=p1 lab=IN}
C {devices/lab_pin.sym} 40 -700 0 0 {name=l1 lab=IN}
C {devices/opin.sym} 40 -660 0 0 {name=p2 lab=CLK0}
C {devices/lab_pin.sym} 40 -660 0 0 {name=l2 lab=CLK0}
C {devices/opin.sym} 40 -620 0 0 {name=p3 lab=DCLK0}
C {devices/lab_pin.sym} 40 -620 0 0 {name=l3 lab=DCLK0}
C {devices/iopin.sym} 40 -580 0 1 {name=p4 lab=VDD}
C {devices/lab_pin.sym} 40 -580 0 0 {name=l4 lab=VDD}
C {devices/iopin.sym} 40 -540 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 40 -540 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l8 lab=drv1}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -580 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l10 lab=drv1}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l11 lab=IN}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l15 lab=drv1}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l16 lab=drv2}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -580 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -610 0 1 {name=l18 lab=drv2}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l19 lab=drv1}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MP3 L=0.15 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l23 lab=drv2}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l24 lab=drv3}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -580 0 0 {name=MN3 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -610 0 1 {name=l26 lab=drv3}
C {devices/lab_pin.sym} 880 -580 0 0 {name=l27 lab=drv2}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 920 -580 0 1 {name=l29 lab=VSS}
T {shared predriver, taper about 3} 300 -800 0 0 0.25 0.25 {}
T {one finger up to 7 um: 4 to 7 um devices split into fingers fail the model check at ff, -40 C} 300 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -700 0 0 {name=MP4 L=0.15 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l31 lab=drv3}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l32 lab=CLK0}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -580 0 0 {name=MN4 L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -610 0 1 {name=l34 lab=CLK0}
C {devices/lab_pin.sym} 1280 -580 0 0 {name=l35 lab=drv3}
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1320 -580 0 1 {name=l37 lab=VSS}
T {200 fF in about 40 ps} 1240 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP5 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l39 lab=drv3r}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l40 lab=DCLK0}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=MN5 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l42 lab=DCLK0}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l43 lab=drv3r}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l45 lab=VSS}
T {replica predriver of its own and a weaker last stage: DCLK0 rises at rx_fb as slowly as SCLK from a clkbuf_4,} 900 -420 0 0 0.25 0.25 {}
T {so rx_fb matches rx_ref. A slower last stage on the shared drv3 lags CLK0 by 0.8 ps per ps of edge.} 900 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP3R L=0.15 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l55 lab=drv2}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l56 lab=drv3r}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MN3R L=0.15 W=2.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l58 lab=drv3r}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l59 lab=drv2}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -250 0 0 {name=C1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=l46 lab=DCLK0}
C {devices/lab_pin.sym} 1600 -220 0 1 {name=l47 lab=VSS}
T {quarter of the CLK0 load, same MIM type} 1560 -340 0 0 0.25 0.25 {}
T {estimated wire loads} 40 -30 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 10 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 30 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 50 0 0 0.2 0.2 {}
T {drv3 runs 10 um along the CLK0 stage, and drv3r joins neighbouring devices.} 40 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 170 0 0 {name=C_drv1 m=1 value=0.3f}
C {devices/lab_pin.sym} 80 140 0 1 {name=l48 lab=drv1}
C {devices/lab_pin.sym} 80 200 0 1 {name=l49 lab=VSS}
C {devices/capa.sym} 200 170 0 0 {name=C_drv2 m=1 value=0.3f}
C {devices/lab_pin.sym} 200 140 0 1 {name=l50 lab=drv2}
C {devices/lab_pin.sym} 200 200 0 1 {name=l51 lab=VSS}
C {devices/capa.sym} 320 170 0 0 {name=C_drv3 m=1 value=1f}
C {devices/lab_pin.sym} 320 140 0 1 {name=l52 lab=drv3}
C {devices/lab_pin.sym} 320 200 0 1 {name=l53 lab=VSS}
C {devices/capa.sym} 440 170 0 0 {name=C_drv3r m=1 value=0.3f}
C {devices/lab_pin.sym} 440 140 0 1 {name=l62 lab=drv3r}
C {devices/lab_pin.sym} 440 200 0 1 {name=l63 lab=VSS}

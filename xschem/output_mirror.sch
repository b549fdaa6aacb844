v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_mirror.sch   CLK0 driver and DCLK0 replica} 40 -960 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 -540 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 1720 -540 0 0 {name=p2 lab=CLK0}
C {devices/opin.sym} 1720 -200 0 0 {name=p3 lab=DCLK0}
C {devices/iopin.sym} 60 -680 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 0 0 1 {name=p5 lab=VSS}

T {shared predriver, taper about 3} 200 -860 0 0 0.25 0.25 {}
T {one finger up to 7 um, then 4 um fingers, or 5 um for the 10 um MN3 and MP5.} 200 -835 0 0 0.25 0.25 {}
T {4 to 7 um devices split into fingers fail the model check at ff, -40 C, and 5 um fingers pass it.} 200 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -600 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -480 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -480 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 -600 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -480 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -480 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 -600 0 0 {name=MP3 L=0.15 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -600 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 -480 0 0 {name=MN3 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -480 0 1 {name=l6 lab=VSS}

T {200 fF in about 40 ps} 1200 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -600 0 0 {name=MP4 L=0.15 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -480 0 0 {name=MN4 L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -480 0 1 {name=l8 lab=VSS}

T {replica predriver of its own and a weaker last stage: DCLK0 rises at rx_fb as slowly as SCLK from a clkbuf_4,} 760 -370 0 0 0.25 0.25 {}
T {so rx_fb matches rx_ref. A slower last stage on the shared drv3 lags CLK0 by 0.8 ps per ps of edge.} 760 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -260 0 0 {name=MP3R L=0.15 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -260 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 -140 0 0 {name=MN3R L=0.15 W=2.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -140 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -260 0 0 {name=MP5 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -140 0 0 {name=MN5 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l12 lab=VSS}
T {quarter of the CLK0 load, same MIM type} 1600 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -140 0 0 {name=C1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}

C {devices/capa.sym} 400 -480 0 0 {name=C_drv1 m=1 value=0.3f}
C {devices/capa.sym} 640 -480 0 0 {name=C_drv2 m=1 value=0.3f}
C {devices/capa.sym} 1040 -480 0 0 {name=C_drv3 m=1 value=1f}
C {devices/capa.sym} 1040 -140 0 0 {name=C_drv3r m=1 value=0.3f}
C {devices/lab_wire.sym} 360 -540 0 0 {name=l13 lab=drv1}
C {devices/lab_wire.sym} 620 -540 0 0 {name=l14 lab=drv2}
C {devices/lab_wire.sym} 1020 -540 0 0 {name=l15 lab=drv3}
C {devices/lab_wire.sym} 1020 -200 0 0 {name=l16 lab=drv3r}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l17 lab=VDD}

T {estimated wire loads} 40 80 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 120 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 140 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 160 0 0 0.2 0.2 {}
T {drv3 runs 10 um along the CLK0 stage, and drv3r joins neighbouring devices.} 40 180 0 0 0.2 0.2 {}
N 240 -600 240 -480 {lab=IN}
N 100 -540 240 -540 {lab=IN}
N 280 -570 280 -510 {lab=drv1}
N 500 -600 500 -480 {lab=drv1}
N 280 -540 500 -540 {lab=drv1}
N 400 -540 400 -510 {lab=drv1}
N 280 -680 280 -630 {lab=VDD}
N 540 -680 540 -630 {lab=VDD}
N 880 -680 880 -630 {lab=VDD}
N 1280 -680 1280 -630 {lab=VDD}
N 880 -320 880 -290 {lab=VDD}
N 1280 -320 1280 -290 {lab=VDD}
N 60 -680 1280 -680 {lab=VDD}
N 820 -320 1280 -320 {lab=VDD}
N 280 -450 280 -400 {lab=VSS}
N 540 -450 540 -400 {lab=VSS}
N 880 -450 880 -400 {lab=VSS}
N 1280 -450 1280 -400 {lab=VSS}
N 880 -110 880 0 {lab=VSS}
N 1280 -110 1280 0 {lab=VSS}
N 60 -400 1280 -400 {lab=VSS}
N 60 -400 60 0 {lab=VSS}
N 60 0 1560 0 {lab=VSS}
N 400 -450 400 -400 {lab=VSS}
N 640 -450 640 -400 {lab=VSS}
N 1040 -450 1040 -400 {lab=VSS}
N 1040 -110 1040 0 {lab=VSS}
N 1560 -110 1560 0 {lab=VSS}
N 540 -570 540 -510 {lab=drv2}
N 840 -600 840 -480 {lab=drv2}
N 840 -260 840 -140 {lab=drv2}
N 540 -540 840 -540 {lab=drv2}
N 640 -540 640 -510 {lab=drv2}
N 740 -540 740 -200 {lab=drv2}
N 740 -200 840 -200 {lab=drv2}
N 880 -570 880 -510 {lab=drv3}
N 1240 -600 1240 -480 {lab=drv3}
N 880 -540 1240 -540 {lab=drv3}
N 1040 -540 1040 -510 {lab=drv3}
N 1280 -570 1280 -510 {lab=CLK0}
N 1280 -540 1720 -540 {lab=CLK0}
N 880 -230 880 -170 {lab=drv3r}
N 1240 -260 1240 -140 {lab=drv3r}
N 880 -200 1240 -200 {lab=drv3r}
N 1040 -200 1040 -170 {lab=drv3r}
N 1280 -230 1280 -170 {lab=DCLK0}
N 1280 -200 1720 -200 {lab=DCLK0}
N 1560 -200 1560 -170 {lab=DCLK0}
